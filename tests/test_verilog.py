"""The Verilog models (lib/CELL.v) in the kit's conventions, for every registered cell.

The kit's sky130_fd_sc_hd.v is the reference, read from the kit itself: an include
guard, `default_nettype none` restored to wire at the end, the power pins after the
signals under USE_POWER_PINS in the kit's order (read from its inv_1: VPWR VGND VPB
VNB), and a FUNCTIONAL variant without the specify block. Each convention is held by
a tool run, beside a damaged copy of the model that the same run refuses:

- the guard: Icarus compiles the model included twice (without the guard: the module
  is declared twice);
- the restore: a file after the model may use an implicit net (without it: an
  undeclared net is an error);
- Verilator --lint-only -Wall passes on the FUNCTIONAL variant with and without
  USE_POWER_PINS (a signal left unread fails it); on the timing variant it says
  exactly that the specify block is ignored and its specparams unread, nothing else;
- the power pins: VPWR and VGND gate the output as the kit's pwrgood primitive (x
  unless at their rails), the Liberty's power_down_function; at their rails every
  variant gives the model's states (0/1 rails, x neutral, z released).
The model's own semantics and delays are held by tests/test_liberty.py and
tests/test_model.py; Yosys on the models by tests/test_synth.py.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from benches import scrl_bench
from lasplit import tech
from lasplit.cells import get, names
from lasplit.views import verilog

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
CELLS = names()
# The SCRL gates (family scrl_gate): the truth-state semantics and the writer's delays below
# are theirs; the latch's are held by tests/test_latch_verilog.py.
GATES = [cell for cell in CELLS if get(cell).family == "scrl_gate"]
SUPPLY_NAMES = ("VPWR", "VGND", "VPB", "VNB")


def timing_warnings(cell: str, text: str) -> set:
    """Verilator -Wall on the timing variant (the specify block): what it says, and only
    that: the block ignored and each of its specparams unread (its family's Verilog
    module reads them: t_rise and t_fall for a gate)."""
    names_ = get(cell).module("verilog").delays(text)
    assert names_, f"{cell}: no specparam in its model"
    return {("SPECIFYIGN", None)} | {("UNUSEDSIGNAL", n) for n in names_}


def each_cell(f):
    return pytest.mark.parametrize("cell", CELLS)(f)


def each_gate(f):
    return pytest.mark.parametrize("cell", GATES)(f)


def model_text(cell: str) -> str:
    path = LIB / f"{cell}.v"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner tt`"
    return path.read_text()


def run(args: list[str], cwd: Path) -> subprocess.CompletedProcess:
    return subprocess.run(args, cwd=cwd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def icarus(files: list[Path], work: Path, defines=(), top: str | None = None) -> tuple[bool, str]:
    """Compile (and run, when it compiles) with Icarus: (compiled, log)."""
    args = ["iverilog", "-g2012", "-gspecify", "-o", "sim.vvp"] + [f"-D{d}" for d in defines]
    args += (["-s", top] if top else []) + [str(f) for f in files]
    comp = run(args, work)
    ok = comp.returncode == 0 and "error" not in comp.stdout.lower()
    if not ok:
        return False, comp.stdout
    return True, comp.stdout + run(["vvp", "-n", "sim.vvp"], work).stdout


# The kit's conventions, read from the kit ---------------------------------------------

def kit_model() -> str:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/verilog/{tech.REF_LIB}.v").read_text()


def kit_supply_order() -> list[str]:
    """The supplies of the kit's inv_1 under USE_POWER_PINS, in its port order."""
    text = kit_model()
    start = text.index(f"`ifndef {tech.KIT_INV.upper()}_V")
    block = text[start:text.index(f"`endif  // {tech.KIT_INV.upper()}_V")]
    pp = block[block.index("`ifdef USE_POWER_PINS"):]
    ports = re.search(rf"module\s+{tech.KIT_INV}\s*\(([^)]*)\)", pp).group(1)
    return [p.strip() for p in ports.split(",") if p.strip() in SUPPLY_NAMES]


def test_kit_conventions_as_read():
    """What the tests hold ours to, read from the kit: its inv_1's guard, nettype, power
    pin order and the FUNCTIONAL switch."""
    text = kit_model()
    g = f"{tech.KIT_INV.upper()}_V"
    assert f"`ifndef {g}\n`define {g}" in text
    block = text[text.index(f"`define {g}"):text.index(f"`endif  // {g}")]
    assert block.count("`default_nettype none") >= 1 and block.rstrip().endswith("`default_nettype wire")
    assert "`ifdef FUNCTIONAL" in block and "specify" in block
    assert kit_supply_order() == list(SUPPLY_NAMES)


# Guard and nettype ---------------------------------------------------------------------

def guard_lines(cell: str) -> list[str]:
    g = verilog.guard(cell)
    return [f"`ifndef {g}", f"`define {g}", f"`endif  // {g}"]


@each_cell
def test_guard_and_nettype_are_the_kits(cell):
    text = model_text(cell)
    lines = [x for x in text.splitlines() if x.startswith("`")]
    g = guard_lines(cell)
    assert verilog.guard(cell) == f"LASPLIT__{cell.upper()}_V"
    assert lines[:2] == g[:2] and lines[-1] == g[2], lines
    assert lines[-2] == "`default_nettype wire" and "`default_nettype none" in lines[:5], lines


def included_twice(model: Path, cell: str, work: Path) -> Path:
    top = work / "twice.v"
    conns = ", ".join(f".{p}()" for p in get(cell).ports if p not in SUPPLY_NAMES)
    top.write_text(f'`include "{model}"\n`include "{model}"\n'
                   f"module twice;\n  {cell} u ({conns});\nendmodule\n")
    return top


@each_cell
def test_guard_lets_the_model_be_included_twice(cell, tmp_path):
    good = tmp_path / f"{cell}.v"
    good.write_text(model_text(cell))
    ok, log = icarus([included_twice(good, cell, tmp_path)], tmp_path, top="twice")
    assert ok, log
    bad = tmp_path / f"{cell}_noguard.v"
    bad.write_text("\n".join(x for x in model_text(cell).splitlines() if x not in guard_lines(cell)))
    ok, log = icarus([included_twice(bad, cell, tmp_path)], tmp_path, top="twice")
    assert not ok and "already" in log.lower(), log


IMPLICIT = "module after (input a, output y);\n  assign w = a;\n  assign y = w;\nendmodule\n"


@each_cell
def test_nettype_restored_for_the_next_file(cell, tmp_path):
    """A file compiled after the model may still use an implicit net (w): the model
    restores `default_nettype wire`; without the restore it is an error."""
    after = tmp_path / "after.v"
    after.write_text(IMPLICIT)
    good = tmp_path / f"{cell}.v"
    good.write_text(model_text(cell))
    ok, log = icarus([good, after], tmp_path, top="after")
    assert ok, log
    bad = tmp_path / f"{cell}_norestore.v"
    bad.write_text(model_text(cell).replace("`default_nettype wire\n", ""))
    assert bad.read_text() != good.read_text()
    ok, log = icarus([bad, after], tmp_path, top="after")
    assert not ok and "w" in log, log


# Verilator -----------------------------------------------------------------------------

def verilator(text: str, cell: str, work: Path, defines=()) -> tuple[int, list[tuple[str, str | None]], str]:
    """verilator --lint-only -Wall on a model (file named after its module):
    (exit code, [(warning code, the signal it names)], log)."""
    path = work / f"{cell}.v"
    path.write_text(text)
    proc = run(["verilator", "--lint-only", "-Wall", *[f"-D{d}" for d in defines], path.name], work)
    found = [(code, (re.search(r"Signal is not used: '(\w+)'", msg) or [None, None])[1])
             for code, msg in re.findall(r"^%Warning-(\w+): (.*)$", proc.stdout, re.M)]
    return proc.returncode, found, proc.stdout


@each_cell
@pytest.mark.parametrize("defines", [("FUNCTIONAL",), ("FUNCTIONAL", "USE_POWER_PINS")],
                         ids=["functional", "functional-power-pins"])
def test_verilator_lint_passes(cell, defines, tmp_path):
    rc, found, log = verilator(model_text(cell), cell, tmp_path, defines)
    assert rc == 0 and found == [] and "%Error" not in log, log


@each_cell
def test_verilator_catches_a_signal_left_unread(cell, tmp_path):
    """The wells' bias taken under another name than unused_*: -Wall fails."""
    bad = model_text(cell).replace("unused_bias", "bias")
    assert bad != model_text(cell)
    rc, found, log = verilator(bad, cell, tmp_path, ("FUNCTIONAL",))
    assert rc != 0 and ("UNUSEDSIGNAL", "bias") in found, log


@each_cell
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)], ids=["timing", "timing-power-pins"])
def test_verilator_on_the_timing_variant(cell, defines, tmp_path):
    """The specify block (Icarus -gspecify reads it): Verilator ignores it and calls its
    specparams unread, and says nothing else."""
    rc, found, log = verilator(model_text(cell), cell, tmp_path, defines)
    print(f"\n{cell} {' '.join(defines) or 'timing'}: verilator -Wall says {sorted(set(found), key=str)}")
    want = timing_warnings(cell, model_text(cell))
    assert rc != 0 and set(found) == want and len(found) == len(want), log


# Power pins ----------------------------------------------------------------------------

def header_ports(text: str, cell: str, work: Path, defines=()) -> list[str]:
    """The module's port list after the preprocessor (Icarus -E)."""
    src = work / f"{cell}_pp.v"
    src.write_text(text)
    proc = run(["iverilog", "-E", "-o", "pre.v", *[f"-D{d}" for d in defines], src.name], work)
    assert proc.returncode == 0, proc.stdout
    pre = (work / "pre.v").read_text()
    return [p.strip() for p in re.search(rf"module\s+{cell}\s*\(([^)]*)\)", pre).group(1).split(",")]


def port_problems(ports: list[str], cell: str) -> list[str]:
    mod = get(cell)
    signals = [p for p in mod.ports if mod.roles[p] not in ("power", "ground", "nwell", "pwell")]
    want = signals + kit_supply_order()
    return [] if ports == want else [f"ports {ports}, the kit's order gives {want}"]


@each_cell
def test_power_pins_in_the_kits_order(cell, tmp_path):
    text = model_text(cell)
    assert port_problems(header_ports(text, cell, tmp_path, ("USE_POWER_PINS",)), cell) == []
    mod = get(cell)
    assert header_ports(text, cell, tmp_path) == [p for p in mod.ports if p not in SUPPLY_NAMES]
    for p in SUPPLY_NAMES:            # inputs, as the kit's
        assert re.search(rf"^\s*input\s+{p}\s*;", text, re.M), p
    # the order they had before (the schematic's, VGND VNB VPB VPWR) is refused
    old = sorted(SUPPLY_NAMES)
    bad = text.replace(", " + ", ".join(SUPPLY_NAMES), ", " + ", ".join(old))
    assert bad != text
    assert port_problems(header_ports(bad, cell, tmp_path, ("USE_POWER_PINS",)), cell)


def states_tb(cell: str, power: tuple[str, str] | None) -> str:
    """A bench of every truth state (scrl_bench.truth_states); with power pins at the
    given levels of VPWR and VGND (VPB, VNB at their rails)."""
    mod = get(cell)
    hi, lo, pg, pgb = (mod.port(r) for r in ("rail_hi", "rail_lo", "pass", "pass_b"))
    lit = {"split": ("1'b1", "1'b0"), "rest": ("1'bx", "1'bx"), "on": ("1'b1", "1'b0"),
           "off": ("1'b0", "1'b1")}
    regs = mod.inputs + [pg, pgb, hi, lo]
    conns = [f".{p}({p})" for p in regs + [mod.output]]
    if power:
        conns += [f".VPWR({power[0]})", f".VGND({power[1]})", ".VPB(1'b1)", ".VNB(1'b0)"]
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};",
             f"  wire {mod.output};", f"  {cell} dut ({', '.join(conns)});", "  initial begin"]
    for state, rails, gate in scrl_bench.truth_states(cell):
        lines += ["    " + " ".join(f"{p} = 1'b{b};" for p, b in zip(mod.inputs, state)),
                  f"    {hi} = {lit[rails][0]}; {lo} = {lit[rails][1]};",
                  f"    {pg} = {lit[gate][0]}; {pgb} = {lit[gate][1]};",
                  f'    #10 $display("STATE {"".join(map(str, state))} {rails} {gate} %b", '
                  f"{mod.output});"]
    return "\n".join(lines + ["    $finish;", "  end", "endmodule", ""])


def model_states(cell: str, work: Path, defines=(), power=None, text=None) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    (work / "model.v").write_text(text or model_text(cell))
    (work / "tb.v").write_text(states_tb(cell, power))
    ok, log = icarus([work / "tb.v", work / "model.v"], work, defines, top="tb")
    assert ok, log
    got = {(s, r, g): y.lower() for s, r, g, y in re.findall(r"^STATE (\d+) (\w+) (\w+) (\S+)", log, re.M)}
    assert len(got) == len(scrl_bench.truth_states(cell)), log
    return got


def want_states(cell: str) -> dict:
    """The model's semantics: function while split and on, x while on at rest, z while off."""
    f = get(cell).function()
    return {("".join(map(str, s)), r, g): ("z" if g == "off" else str(f(s)) if r == "split" else "x")
            for s, r, g in scrl_bench.truth_states(cell)}


@each_gate
@pytest.mark.parametrize("defines", [(), ("FUNCTIONAL",)], ids=["timing", "functional"])
def test_variants_keep_the_semantics(cell, defines, tmp_path):
    assert model_states(cell, tmp_path / "plain", defines) == want_states(cell)
    powered = model_states(cell, tmp_path / "pp", defines + ("USE_POWER_PINS",), ("1'b1", "1'b0"))
    assert powered == want_states(cell)


@each_gate
@pytest.mark.parametrize("power", [("1'b0", "1'b0"), ("1'b1", "1'b1"), ("1'bx", "1'b0")],
                         ids=["vpwr-low", "vgnd-high", "vpwr-x"])
def test_power_pins_gate_the_output(cell, power, tmp_path):
    """Off its rails (the Liberty's power_down_function !VPWR + VGND) every state is x;
    a model that ignored VPWR/VGND would keep its states and fails here."""
    got = model_states(cell, tmp_path / "off", ("USE_POWER_PINS",), power)
    assert set(got.values()) == {"x"}, got
    blind = model_text(cell).replace("wire powered = (", "wire powered = 1'b1 || (")
    assert blind != model_text(cell)
    got = model_states(cell, tmp_path / "blind", ("USE_POWER_PINS",), power, blind)
    assert got == want_states(cell)


@each_gate
def test_model_written_by_the_writer(cell):
    """lib/CELL.v is verilog.model's text with its own delays (no hand edit)."""
    text = model_text(cell)
    d = verilog.delays(text)
    assert text == verilog.model(cell, d["t_rise"], d["t_fall"])
