"""Synthesis takes lasplit cells safely: Yosys (plain and ORFS's own `make synth`) reads a
forward and a reverse gate on one node, and abc never infers a lasplit cell from RTL.

- Two drivers on one node (sequence.wiring: F's Y and R's Y are one net, by design).
  Yosys's `check` calls two outputs on a net "multiple conflicting drivers" (ORFS runs
  `check -assert`); an inout port is no such driver. Y is inout in our Liberty (with
  three_state "(!P)": released while the pass gate is off) and in our Verilog models.
  A design of every cell's pair passes `check -assert` with the cells as black boxes
  from `read_liberty -lib` and from `read_verilog -lib` of the models (each define);
  two kit inverters on one node still fail it (the check is on), and so does our
  Liberty or model with Y back to an output.
- abc: every lasplit cell is dont_use in the Liberty (abc's liberty reader skips it,
  and skips three-state cells too). RTL of inverters and NANDs mapped with the kit's
  Liberty and ours gets no lasplit cell. Unguarded (no dont_use, no three_state), abc
  still takes none: to abc a lasplit cell is a gate of all its input pins (A, P, P_B,
  PHI, PHI_B) whose function reads one of them, a class no cut matches. So that the
  check can fail: the same cell stripped of its control pins (an ordinary inverter or
  NAND to abc, with the area cut so that it is the cheapest) is taken when unguarded,
  and not with either guard alone.
- ORFS: `make synth` of the pair design beside RTL (tests/cases/synth_orfs.mk, the
  lasplit cells not in DONT_USE_CELLS) passes its check -assert and its netlist holds
  exactly the lasplit instances written, the RTL mapped to kit cells; with Y back to
  an output in our Liberty it stops on the conflicting drivers.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lasplit import tech
from lasplit.cells import get, names
from lasplit.sim import sequence
from lasplit.spec import corner
from lasplit.views import liberty
from lasplit.views.power import read_netlist

pytestmark = pytest.mark.xdist_group("synth")

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
CASES = REPO / "tests" / "cases"
CELLS = names()
# the SCRL gates: the cells whose forward and reverse gates drive one node (sequence.wiring);
# the latch's Y has one driver (its Liberty: an output, its state IQ)
GATES = [c for c in CELLS if get(c).family == "scrl_gate"]
SEQUENTIAL = [c for c in CELLS if get(c).function().stateful]
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")
DEFINES = [(), ("FUNCTIONAL",), ("USE_POWER_PINS",)]
CONFLICT = "multiple conflicting drivers"


def our_liberty() -> Path:
    path = LIB / "lasplit_tt.lib"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner tt`"
    return path


def kit_liberty() -> Path:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner('tt')['kit_liberty']}.lib")


def run(args, cwd: Path, env=None) -> subprocess.CompletedProcess:
    return subprocess.run(args, cwd=cwd, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, env={**os.environ, **(env or {})})


def yosys(script: str, work: Path, name: str) -> dict:
    (work / f"{name}.ys").write_text(script)
    proc = run(["yosys", "-s", f"{name}.ys"], work)
    (work / f"{name}.log").write_text(proc.stdout)
    return {"rc": proc.returncode, "log": proc.stdout,
            "conflicts": re.findall(rf"Warning: {CONFLICT} for (\S+):", proc.stdout),
            "errors": re.findall(r"^ERROR: (.*)$", proc.stdout, re.M)}


# The design: every cell's forward and reverse gate on one node, and RTL ----------------

RTL = """  // RTL for abc: inverters and NANDs of the data inputs
  assign r0 = ~d0;
  assign r1 = ~(d0 & d1);
  assign r2 = ~(~(d1 & d2) & d3);
  always @(posedge clk) q <= r1 ^ r2;
"""


def pair_design(cells: list[str], rtl: bool = True, top: str = "synth_pair") -> tuple[str, dict]:
    """Verilog of a top holding F and R of each cell (sequence.wiring) on the node
    CELL_Y, and (rtl) the RTL above. Returns (text, {instance: cell})."""
    ports, body, insts = [], [], {}
    for cell in cells:
        for role, (name, nets) in sequence.wiring(get(cell)).items():
            inst = f"{role}_{cell}"
            conns = []
            for port, net in nets.items():
                if net in SUPPLY_ROLES:
                    continue
                wire = f"{cell}_{net}"
                if wire not in ports:
                    ports.append(wire)
                conns.append(f".{port}({wire})")
            body.append(f"  {name} {inst} ({', '.join(conns)});")
            insts[inst] = name
    decl = [f"  output {p};" if p.endswith("_Y") else f"  input {p};" for p in ports]
    if rtl:
        ports += ["clk", "d0", "d1", "d2", "d3", "r0", "r1", "r2", "q"]
        decl += ["  input clk, d0, d1, d2, d3;", "  output r0, r1, r2;", "  output reg q;"]
    text = f"module {top} ({', '.join(ports)});\n" + "\n".join(decl + body) + "\n"
    return text + (RTL if rtl else "") + "endmodule\n", insts


def kit_pair() -> str:
    inv = tech.KIT_INV
    return ("module kit_pair (a, b, y);\n  input a, b;\n  output y;\n"
            f"  {inv} F (.A(a), .Y(y));\n  {inv} R (.A(b), .Y(y));\nendmodule\n")


def y_as_output(text: str) -> str:
    """Our Liberty with Y as it was before: an output without three_state."""
    out = re.sub(r'direction : "inout";', 'direction : "output";', text)
    return re.sub(r'\n\s*three_state : "[^"]*";', "", out)


# Yosys: two drivers on one node ------------------------------------------------------

def check_script(read: str, design: Path, top: str) -> str:
    return f"{read}\nread_verilog {design}\nhierarchy -check -top {top}\ncheck -assert\n"


@pytest.mark.parametrize("cell", GATES)
def test_yosys_takes_a_pair_from_the_liberty(cell, tmp_path):
    text, insts = pair_design([cell], rtl=False)
    (tmp_path / "pair.v").write_text(text)
    res = yosys(check_script(f"read_liberty -lib {our_liberty()}", tmp_path / "pair.v",
                             "synth_pair"), tmp_path, "pair")
    assert res["rc"] == 0 and not res["conflicts"] and not res["errors"], res["log"][-2000:]
    assert len({n for n in insts.values()}) <= 2 and f"{cell}_Y" in text


@pytest.mark.parametrize("cell", GATES)
@pytest.mark.parametrize("defines", DEFINES, ids=["timing", "functional", "power-pins"])
def test_yosys_takes_a_pair_from_the_models(cell, defines, tmp_path):
    text, insts = pair_design([cell], rtl=False)
    (tmp_path / "pair.v").write_text(text)
    models = " ".join(str(LIB / f"{c}.v") for c in sorted(set(insts.values())))
    defs = " ".join(f"-D{d}" for d in defines)
    res = yosys(check_script(f"read_verilog {defs} -lib {models}", tmp_path / "pair.v",
                             "synth_pair"), tmp_path, "pair")
    assert res["rc"] == 0 and not res["conflicts"] and not res["errors"], res["log"][-2000:]


def test_two_kit_inverters_on_one_node_still_fail(tmp_path):
    (tmp_path / "kit_pair.v").write_text(kit_pair())
    res = yosys(check_script(f"read_liberty -lib {kit_liberty()}", tmp_path / "kit_pair.v",
                             "kit_pair"), tmp_path, "kit_pair")
    assert res["conflicts"] == ["kit_pair.\\y"] and res["errors"], res["log"][-2000:]


@pytest.mark.parametrize("cell", GATES)
def test_y_as_an_output_fails(cell, tmp_path):
    """Y back to an output, in the Liberty or in the model: the pair's node conflicts."""
    text, insts = pair_design([cell], rtl=False)
    (tmp_path / "pair.v").write_text(text)
    lib = tmp_path / "output.lib"
    lib.write_text(y_as_output(our_liberty().read_text()))
    assert lib.read_text() != our_liberty().read_text()
    res = yosys(check_script(f"read_liberty -lib {lib}", tmp_path / "pair.v", "synth_pair"),
                tmp_path, "lib")
    assert res["conflicts"] == [f"synth_pair.\\{cell}_Y"] and res["errors"], res["log"][-2000:]
    models = []
    for c in sorted(set(insts.values())):
        m = tmp_path / f"{c}.v"
        m.write_text(re.sub(r"^(\s*)inout(\s+Y\s*;)", r"\1output\2",
                            (LIB / f"{c}.v").read_text(), flags=re.M))
        assert m.read_text() != (LIB / f"{c}.v").read_text()
        models.append(str(m))
    res = yosys(check_script(f"read_verilog -lib {' '.join(models)}", tmp_path / "pair.v",
                             "synth_pair"), tmp_path, "models")
    assert res["conflicts"] == [f"synth_pair.\\{cell}_Y"] and res["errors"], res["log"][-2000:]


# abc -----------------------------------------------------------------------------------

def abc_cells(libs: list[Path], work: Path, name: str) -> dict[str, int]:
    """RTL (inverters, NANDs) through synth and abc against the Liberty files: cell ->
    count in the mapped netlist."""
    text, _ = pair_design([], rtl=True, top="rtl")
    (work / "rtl.v").write_text(text)
    script = (f"read_verilog {work / 'rtl.v'}\nsynth -top rtl\ndfflibmap -liberty {libs[0]}\n"
              f"abc {' '.join(f'-liberty {lib}' for lib in libs)}\nopt_clean\nstat\n"
              f"write_verilog -noattr {work / (name + '.v')}\n")
    res = yosys(script, work, name)
    assert res["rc"] == 0 and not res["errors"], res["log"][-3000:]
    netlist = (work / f"{name}.v").read_text()
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+\S+\s*\(", netlist, re.M):
        if m.group(1) not in ("module",):
            counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def unguard(text: str, dont_use: bool = False, three_state: bool = False) -> str:
    """Our Liberty without the guards (each kept on request)."""
    if not dont_use:
        text = re.sub(r"\n\s*dont_use : true;", "", text)
    if not three_state:
        text = y_as_output(text)
    return text


def strip_controls(text: str) -> str:
    """Each cell of our Liberty as abc would see an ordinary gate: the control pins'
    groups removed, the arcs related to the first input, the area a tenth of the kit's
    inverter (the cheapest gate of its function)."""
    out = text
    for cell in GATES:
        mod = get(cell)
        start = out.index(f'cell ("{cell}")')
        end = out.find('    cell ("', start + 1)
        end = len(out) - 2 if end < 0 else end
        body = out[start:end]
        for role in ("pass", "pass_b", "rail_hi", "rail_lo"):
            pin = mod.port(role)
            m = re.search(rf'\n(\s*)pin \("{pin}"\) \{{', body)
            depth, k = 0, m.end() - 1
            while True:
                depth += {"{": 1, "}": -1}.get(body[k], 0)
                if depth == 0:
                    break
                k += 1
            body = body[:m.start()] + body[k + 1:]
        body = re.sub(r'related_pin : "\w+";', f'related_pin : "{mod.inputs[0]}";', body)
        body = re.sub(r"area : [\d.]+;", "area : 0.3750000000;", body)
        out = out[:start] + body + out[end:]
    return out


def lasplit_in(counts: dict[str, int]) -> dict[str, int]:
    return {c: n for c, n in counts.items() if c in CELLS}


def test_abc_never_infers_a_lasplit_cell(tmp_path):
    counts = abc_cells([kit_liberty(), our_liberty()], tmp_path, "guarded")
    print(f"\nabc with the kit's Liberty and ours: {counts}")
    assert lasplit_in(counts) == {} and sum(counts.values()) >= 4, counts


def test_abc_skips_every_lasplit_cell_when_reading(tmp_path):
    """abc's liberty reader itself (yosys-abc read_lib) skips every lasplit cell, by
    dont_use; without dont_use, by three_state; without both it reads them."""
    def read(text: str, name: str) -> str:
        lib = tmp_path / f"{name}.lib"
        lib.write_text(text)
        return run(["yosys-abc", "-c", f"read_lib -w {lib}"], tmp_path).stdout
    text = our_liberty().read_text()
    log = read(text, "ours")
    for cell in GATES:
        assert f'skipped cell "{cell}" due to dont_use attribute' in log, log
    for cell in SEQUENTIAL:       # read as sequential first; dont_use as every lasplit cell
        assert f'skipped sequential cell "{cell}"' in log, log
        assert str(liberty.read(our_liberty()).one("cell", cell).attr("dont_use")) == "true", cell
    log = read(unguard(text, three_state=True), "three_state")
    for cell in GATES:
        assert f'skipped three-state cell "{cell}"' in log, log
    log = read(unguard(text), "bare")
    assert re.search(rf"has {len(GATES)} cells \({len(SEQUENTIAL)} skipped: {len(SEQUENTIAL)} seq", log), log


def test_abc_takes_an_unguarded_gate(tmp_path):
    """The check can fail: stripped of its control pins and cheapest, an unguarded cell is
    taken by the same synthesis; either guard alone keeps it out. With its control
    pins (the cells as they are) abc takes none even unguarded (printed)."""
    text = our_liberty().read_text()
    cases = {"unguarded, as it is": (unguard(text), False),
             "unguarded, stripped": (strip_controls(unguard(text)), True),
             "dont_use only, stripped": (strip_controls(unguard(text, dont_use=True)), False),
             "three_state only, stripped": (strip_controls(unguard(text, three_state=True)), False)}
    print()
    for name, (lib_text, picked) in cases.items():
        lib = tmp_path / f"{name.replace(' ', '_').replace(',', '')}.lib"
        lib.write_text(lib_text)
        counts = abc_cells([kit_liberty(), lib], tmp_path, lib.stem)
        print(f"  {name}: lasplit cells {lasplit_in(counts)}, all {counts}")
        assert bool(lasplit_in(counts)) == picked, (name, counts)


# ORFS `make synth` ---------------------------------------------------------------------

def orfs_synth(lib: Path, work: Path) -> dict:
    """ORFS's make synth of the pair design with RTL; the netlist's instances by cell."""
    design = work / "design"
    design.mkdir(parents=True, exist_ok=True)
    text, insts = pair_design(GATES, rtl=True)
    (design / "synth_pair.v").write_text(text)
    (design / "synth_pair.sdc").write_text("create_clock -name clk -period 10 [get_ports clk]\n")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = {"LASPLIT_SYNTH_DIR": str(design), "LASPLIT_SYNTH_LIB": str(lib),
           "LASPLIT_SYNTH_LEFS": " ".join(str(LIB / f"{c}.lef") for c in GATES)}
    proc = run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={CASES / 'synth_orfs.mk'}",
                f"WORK_HOME={work}", "NUM_CORES=1", "synth"], flow, env)
    (work / "make.log").write_text(proc.stdout)
    logs = "\n".join(p.read_text(errors="replace") for p in sorted((work / "logs").rglob("*.log")))
    netlist = next(iter(sorted((work / "results").rglob("1_2_yosys.v"))), None)
    found: dict[str, str] = {}
    if netlist and proc.returncode == 0:
        found = {i: m for i, (m, _) in read_netlist(netlist).instances.items()}
    return {"rc": proc.returncode, "log": proc.stdout + logs, "written": insts, "found": found,
            "conflicts": re.findall(rf"{CONFLICT} for (\S+):", logs)}


@pytest.fixture(scope="module")
def orfs(tmp_path_factory):
    return orfs_synth(our_liberty(), tmp_path_factory.mktemp("orfs_synth"))


def test_orfs_synth_takes_the_pairs(orfs):
    assert orfs["rc"] == 0 and not orfs["conflicts"], orfs["log"][-3000:]
    lasplit = {i: c for i, c in orfs["found"].items() if c in CELLS}
    assert lasplit == orfs["written"], (lasplit, orfs["written"])
    kit = {c for c in orfs["found"].values() if c not in CELLS}
    print(f"\nORFS synth: lasplit {sorted(lasplit.items())}; kit cells {sorted(kit)}")
    assert kit and all(c.startswith(tech.REF_LIB) for c in kit), kit


def test_orfs_synth_stops_on_y_as_an_output(tmp_path):
    lib = tmp_path / "output.lib"
    lib.write_text(y_as_output(our_liberty().read_text()))
    res = orfs_synth(lib, tmp_path / "run")
    assert res["rc"] != 0 and res["conflicts"], res["log"][-3000:]
    shutil.rmtree(tmp_path / "run", ignore_errors=True)
