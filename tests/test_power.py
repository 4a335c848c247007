"""The true energy of a block's SCRL cells (lasplit.views.power, `lasplit energy`).

- The routed block's netlist (block/scrl_pipe2.v), every corner and ramp of the index,
  no SPEF: each node's figure, carried by its forward gate (the reverse gate none), is
  the Liberty's internal_power of the forward cell at the reference load, read here
  independently (liberty.lookup); the latch's held node HOLD is the latch's own table
  (no reverse gate), and OUT, which drives HOLD through the latch's open forward gate,
  is read with HOLD's load added (a bound); the total their sum. A report that counts
  each reverse gate again (every instance its own table, as report_power does) is off
  by a factor of about 2 on the gate pairs and caught; so is a Liberty whose energies
  are doubled.
- Every registered cell, by its family: an SCRL gate's forward and reverse pair
  (sequence.wiring): one node, the cell's own table; a latch alone: its held node, its
  own table, no reverse gate and no note of one; a latch whose AF a gate pair drives:
  that node read with the held node's load added, said so.
- With a SPEF: the load is what Y drives (the Liberty's pin capacitances) plus the
  net's capacitance; a load outside the table's index is extrapolated and said so (one
  above it: the index starts below the least load a node can present, one lasplit input
  and no wire, tests/test_liberty_attrs.py).
- OpenSTA's report_power on the same block, every node at the reference load, one
  transition an item on every Y: it adds C V^2 / 2 a transition on Y for each of the
  node's two drivers (16.2 fJ at tt), and counts the reverse gates' internal energy
  again, which the forward gate's table already holds: printed, and held larger than
  ours by at least the switching term. Its internal power of a gate is not the table's
  either: with Y inout (what Yosys needs, tests/test_synth.py) OpenSTA reports 2.2 times
  the table (with Y an output, measured, the table itself); printed. The latch's Y is
  an output: OpenSTA's internal power of it is its table, with C V^2 / 2 added (its one
  driver).
- Bad input: a missing netlist or Liberty, a ramp outside the index, two ramps.
"""
from __future__ import annotations

import argparse
import re
import subprocess
from pathlib import Path

import pytest

from lasplit import cli, tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.sim import sequence
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv
from lasplit.views import power

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
BLOCK = REPO / "block" / "scrl_pipe2.v"
CELLS = names()
CORNERS = spec()["signoff"]["liberty_corners"]
RAMPS = [float(r) for r in spec()["waveform"]["ramps_ns"]]
REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
REL = 1e-6                     # our figure against the table: the same interpolation


def table_fj(lib: lv.Group, cell: str, ramp_ns: float, load_ff: float) -> float:
    return lv.lookup(lv.arc(lib, cell, "rise_power"), ramp_ns, load_ff * 1e-3) * 1e3


def lib_of(c: str) -> lv.Group:
    path = LIB / f"{lv.library_name(c)}.lib"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner {c}`"
    return lv.read(path)


def energy_problems(got: dict[str, float], want: dict[str, float]) -> list[str]:
    bad = [f"{i}: {got.get(i)} fJ, the table {w:.6g} fJ" for i, w in want.items()
           if i not in got or abs(got[i] - w) > REL * max(abs(w), 1e-9)]
    return bad + [f"{i}: not an SCRL instance of the netlist" for i in got if i not in want]


def block_want(lib: lv.Group, ramp: float, load_ff: float) -> dict[str, float]:
    """The block as written (block/scrl_pipe2.v): F1 (NAND) and its reverse gate R1 on n1,
    F2 and its reverse gate R2 on OUT, read with the load of HOLD added (OUT drives it
    through L3's forward gate), the latch L3 on HOLD; every node at `load_ff`."""
    return {"F1": table_fj(lib, "scrl_nand2_1", ramp, load_ff), "R1": 0.0,
            "F2": table_fj(lib, "scrl_inv_1", ramp, 2 * load_ff), "R2": 0.0,
            "L3": table_fj(lib, "scrl_tgl_1", ramp, load_ff)}


@pytest.mark.parametrize("c", CORNERS)
@pytest.mark.parametrize("ramp", RAMPS)
def test_block_energy_is_the_table_at_the_reference_load(c, ramp):
    report = power.energy(BLOCK, c, ramp, LIB)
    assert {(n.net, n.forward, n.reverse) for n in report.nodes} == {("n1", "F1", "R1"),
                                                                      ("OUT", "F2", "R2"),
                                                                      ("HOLD", "L3", None)}
    ref = REF_LOAD_FF * 1e-3
    assert {n.net: n.load_pf for n in report.nodes} == pytest.approx({"n1": ref, "OUT": 2 * ref, "HOLD": ref})
    assert {n.net: n.through_pf for n in report.nodes} == pytest.approx({"n1": 0.0, "OUT": ref, "HOLD": 0.0})
    hold = next(n for n in report.nodes if n.net == "HOLD")
    assert not any("reverse gate" in x for x in hold.notes), hold.notes
    want = block_want(lib_of(c), ramp, REF_LOAD_FF)
    assert energy_problems(report.instance_fj(), want) == []
    assert report.total_fj == pytest.approx(sum(want.values()), rel=REL)
    assert any("reference load" in x for x in report.notes)


def gates_only(tmp_path: Path) -> Path:
    """The block's netlist without its latch L3: its SCRL gate pairs alone."""
    text = BLOCK.read_text()
    line = next(l for l in text.splitlines(True) if re.match(r"\s*scrl_tgl_1\s+L3\b", l))
    path = tmp_path / "gates.v"
    path.write_text(text.replace(line, ""))
    return path


def test_counting_the_reverse_gate_again_is_caught(tmp_path):
    """report_power's view, each instance its own table: about twice ours, on the block's
    gate pairs (the latch left out: it has no reverse gate to count again)."""
    c, ramp = "tt", RAMPS[1]
    lib = lib_of(c)
    net = gates_only(tmp_path)
    report = power.energy(net, c, ramp, LIB)
    want = {i: v for i, v in block_want(lib, ramp, REF_LOAD_FF).items() if i != "L3"}
    want["F2"] = table_fj(lib, "scrl_inv_1", ramp, REF_LOAD_FF)      # no latch: OUT alone
    naive = {i: table_fj(lib, m, ramp, REF_LOAD_FF)
             for i, (m, _) in power.read_netlist(net).instances.items()}
    assert energy_problems(naive, want)
    ratio = sum(naive.values()) / report.total_fj
    print(f"\nevery instance its own table: {sum(naive.values()):.4f} fJ against "
          f"{report.total_fj:.4f} fJ ({ratio:.2f} x)")
    assert 1.8 < ratio < 2.2


@pytest.mark.parametrize("factor,ok", [(1 + 0.5 * REL, True), (1 + 2 * REL, False), (2.0, False)])
def test_energy_tolerance(factor, ok):
    assert (energy_problems({"F1": 0.4 * factor}, {"F1": 0.4}) == []) == ok


def test_a_doubled_liberty_is_caught(tmp_path):
    c, ramp = "tt", RAMPS[1]
    text = (LIB / f"{lv.library_name(c)}.lib").read_text()

    def double(m):
        return m.group(1) + "".join(
            f"{float(x) * 2:.10g}" if re.fullmatch(r"[\d.eE+-]+", x) else x
            for x in re.split(r"([^\d.eE+-]+)", m.group(2))) + m.group(3)
    bad = re.sub(r'((?:rise|fall)_power \("scrl_energy"\) \{.*?values \()(.*?)(\);)', double, text,
                 flags=re.S)
    assert bad != text
    (tmp_path / f"{lv.library_name(c)}.lib").write_text(bad)
    report = power.energy(BLOCK, c, ramp, tmp_path)
    assert energy_problems(report.instance_fj(), block_want(lib_of(c), ramp, REF_LOAD_FF))


def pair_netlist(cell: str) -> str:
    """F and R of an SCRL gate on one node Y (sequence.wiring), as a gate-level netlist."""
    nets, lines = set(), []
    for role, (name, conns) in sequence.wiring(get(cell)).items():
        pins = {p: n for p, n in conns.items() if n not in ("power", "ground", "nwell", "pwell")}
        nets |= set(pins.values())
        lines.append(f"  {name} {role} ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    ports = sorted(nets)
    decl = [f"  {'output' if n == 'Y' else 'input'} {n};" for n in ports]
    return f"module pair ({', '.join(ports)});\n" + "\n".join(decl + lines) + "\nendmodule\n"


def latch_netlist(cell: str, driven: bool = False) -> str:
    """A latch alone, every pin a port (its held node Y an output); `driven`: its AF
    driven by an scrl_inv_1 pair (F on rails PHI, R on PSI) from port A."""
    c = get(cell)
    pins = {p: (p if r != "output" else "Y") for p, r in c.roles.items()
            if r not in ("power", "ground", "nwell", "pwell")}
    lines = []
    if driven:
        pins[c.port("fwd_data")] = "n"
        lines += ["  scrl_inv_1 G (.A(A), .Y(n), .PHI(PHI), .PHI_B(PHI_B), .P(P), .P_B(P_B));",
                  "  scrl_inv_1 GR (.A(AR2), .Y(n), .PHI(PSI), .PHI_B(PSI_B), .P(P_B), .P_B(P));"]
    lines.append(f"  {cell} L ({', '.join(f'.{p}({n})' for p, n in pins.items())});")
    ports = sorted({n for n in pins.values() if n != "n"} | ({"A", "AR2", "PHI", "PHI_B", "PSI", "PSI_B",
                                                             "P", "P_B"} if driven else set()))
    decl = [f"  {'output' if n == 'Y' else 'input'} {n};" for n in ports] + (["  wire n;"] if driven else [])
    return f"module latch_top ({', '.join(ports)});\n" + "\n".join(decl + lines) + "\nendmodule\n"


@pytest.mark.parametrize("cell", CELLS)
def test_each_cells_pair_is_its_table(cell, tmp_path):
    """By family: an SCRL gate's F and R on one node, the cell's table carried by F; a
    latch alone, its held node its own table, no reverse gate (and no note saying one is
    missing)."""
    path = tmp_path / "pair.v"
    latch = get(cell).family == "scrl_latch"
    path.write_text(latch_netlist(cell) if latch else pair_netlist(cell))
    report = power.energy(path, "tt", RAMPS[1], LIB)
    want = table_fj(lib_of("tt"), cell, RAMPS[1], REF_LOAD_FF)
    if latch:
        assert [(n.net, n.forward, n.reverse, n.cell) for n in report.nodes] == [("Y", "L", None, cell)]
        assert energy_problems(report.instance_fj(), {"L": want}) == []
        assert not any("reverse gate" in x for x in report.nodes[0].notes), report.nodes[0].notes
        return
    assert [(n.net, n.forward, n.reverse, n.cell) for n in report.nodes] == [("Y", "F", "R", cell)]
    assert energy_problems(report.instance_fj(), {"F": want, "R": 0.0}) == []


@pytest.mark.parametrize("cell", [c for c in CELLS if get(c).family == "scrl_latch"])
def test_latch_data_node_carries_the_held_load(cell, tmp_path):
    """A gate pair drives the latch's AF: their node n is read at its own load plus the
    held node's (through the open forward gate), said in a note; the held node at its
    own. With a SPEF: n's pins (the latch's AF) and wire, plus Y's wire."""
    path = tmp_path / "driven.v"
    path.write_text(latch_netlist(cell, driven=True))
    lib = lib_of("tt")
    report = power.energy(path, "tt", RAMPS[1], LIB)
    nodes = {n.net: n for n in report.nodes}
    assert set(nodes) == {"n", "Y"}
    assert nodes["n"].through_pf == pytest.approx(REF_LOAD_FF * 1e-3)
    assert nodes["n"].energy_fj == pytest.approx(table_fj(lib, "scrl_inv_1", RAMPS[1], 2 * REF_LOAD_FF), rel=REL)
    assert any("through L's forward gate" in x for x in nodes["n"].notes), nodes["n"].notes
    (tmp_path / "d.spef").write_text(spef({"n": 3.0, "Y": 4.0}))
    report = power.energy(path, "tt", RAMPS[1], LIB, tmp_path / "d.spef")
    nodes = {n.net: n for n in report.nodes}
    af = float(lib.one("cell", cell).one("pin", get(cell).port("fwd_data")).attr("capacitance")) * 1e3
    assert nodes["n"].pins_pf * 1e3 == pytest.approx(af)
    assert nodes["n"].load_pf * 1e3 == pytest.approx(af + 3.0 + 4.0)
    assert nodes["Y"].load_pf * 1e3 == pytest.approx(4.0)
    assert nodes["Y"].energy_fj == pytest.approx(table_fj(lib, cell, RAMPS[1], 4.0), rel=REL)


def test_latch_node_with_another_driver_is_refused(tmp_path):
    """A latch's held node with a gate's output on it too: refused, one line naming both."""
    text = latch_netlist("scrl_tgl_1", driven=True).replace(".Y(n), .PHI(PSI)", ".Y(Y), .PHI(PSI)")
    (tmp_path / "bad.v").write_text(text)
    with pytest.raises(LasplitError, match=r"net Y: the held node of latch L has another lasplit output on it \(GR\)"):
        power.energy(tmp_path / "bad.v", "tt", RAMPS[1], LIB)


def spef(wires_ff: dict[str, float]) -> str:
    """A SPEF of the block's nodes: a name map and one lumped capacitance a net (fF)."""
    names_ = {n: f"*{k + 1}" for k, n in enumerate(wires_ff)}
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "scrl_pipe2"', "*T_UNIT 1 NS", "*C_UNIT 1 FF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"{k} {n}" for n, k in names_.items()] + [""]
    for n, c in wires_ff.items():
        lines += [f"*D_NET {names_[n]} {c:.4f}", "*CAP", f"1 {names_[n]}:1 {c:.4f}", "*END", ""]
    return "\n".join(lines)


def test_spef_loads(tmp_path):
    """With a SPEF: n1 drives R1's A, OUT R1's A and L3's AF and, through L3's open forward
    gate, HOLD (its wire): each load its pins plus its wire; OUT's over the table's index
    is extrapolated, said so, and so is HOLD's below the latch's (HOLD's wire 0.3 fF, under
    the index's first point, 0.5 fF)."""
    c, ramp = "tt", RAMPS[1]
    lib = lib_of(c)
    (tmp_path / "b.spef").write_text(spef({"n1": 3.0, "OUT": 20.0, "HOLD": 0.3}))
    report = power.energy(BLOCK, c, ramp, LIB, tmp_path / "b.spef")
    nodes = {n.net: n for n in report.nodes}
    inv_a = float(lib.one("cell", "scrl_inv_1").one("pin", "A").attr("capacitance")) * 1e3
    af = float(lib.one("cell", "scrl_tgl_1").one("pin", "AF").attr("capacitance")) * 1e3
    for net, pins, wire, through in (("n1", inv_a, 3.0, 0.0), ("OUT", inv_a + af, 20.0, 0.3),
                                     ("HOLD", 0.0, 0.3, 0.0)):
        assert nodes[net].pins_pf * 1e3 == pytest.approx(pins)
        assert nodes[net].through_pf * 1e3 == pytest.approx(through)
        assert nodes[net].load_pf * 1e3 == pytest.approx(pins + wire + through)
    n1 = nodes["n1"]
    assert n1.energy_fj == pytest.approx(table_fj(lib, "scrl_nand2_1", ramp, inv_a + 3.0), rel=REL)
    assert not n1.notes
    assert any("extrapolated" in x for x in nodes["OUT"].notes), nodes["OUT"].notes
    assert any("extrapolated" in x for x in nodes["HOLD"].notes), nodes["HOLD"].notes
    print("\n" + power.format_report(report))
    (tmp_path / "in.spef").write_text(spef({"n1": 3.0, "OUT": 20.0, "HOLD": 1.5}))   # within
    held = {n.net: n for n in power.energy(BLOCK, c, ramp, LIB, tmp_path / "in.spef").nodes}["HOLD"]
    assert held.load_pf * 1e3 == pytest.approx(1.5)
    assert not any("extrapolated" in x for x in held.notes), held.notes


def namespace(**kw) -> argparse.Namespace:
    """`lasplit energy NETLIST --KEY VALUE ...` as the command parses it."""
    args = ["energy", str(kw.pop("netlist", BLOCK))]
    for k, v in kw.items():
        args += [f"--{k}", str(v)]
    return cli._parser().parse_args(args)


def test_run_prints_the_report(capsys):
    assert power.run(namespace(ramp="20n", lib=LIB)) == 0
    out = capsys.readouterr().out
    assert re.search(r"^total, 3 SCRL nodes: [\d.]+ fJ per data item", out, re.M), out
    assert "F1 scrl_nand2_1" in out


@pytest.mark.parametrize("kw,msg", [
    ({"netlist": "nowhere.v", "ramp": "20n"}, "netlist not found"),
    ({"ramp": "20n", "lib": "/nonexistent"}, "run `lasplit lib"),
    ({"ramp": "1u"}, "outside the Liberty's ramps"),
    ({"ramp": "2n,20n"}, "give one time"),
    ({"ramp": "20n", "corner": "xx"}, "unknown corner"),
    ({"ramp": "20n", "cycle": "10n"}, "shorter than the SCRL cycle"),
])
def test_bad_input_is_one_line(kw, msg):
    kw.setdefault("lib", LIB)
    with pytest.raises(LasplitError, match=re.escape(msg)):
        power.run(namespace(**kw))


# OpenSTA's report_power on the same block -------------------------------------------------

DATA_PORTS = ("IN", "IN2", "RIN", "RHOLD", "OUT", "HOLD")


def switching_cap(pins: list[lv.Group]) -> float:
    """The pin capacitance (pF) of a net as OpenSTA's switching power takes it: the larger
    of the sums of its pins' rise_ and fall_capacitance (each its capacitance where the
    Liberty gives no such figure). The latch's AF is larger rising, the inverter's A
    falling (1.346 against 1.223 fF, 1.073 against 1.088 fF at tt): on OUT neither
    sum is that of the pins' capacitances."""
    def total(kind: str) -> float:
        return sum(float(p.attrs.get(f"{kind}_capacitance", p.attrs.get("capacitance", ["0"]))[0]) for p in pins)
    return max(total("rise"), total("fall"))
NODES = ("n1", "OUT", "HOLD")


def report_power(c: str, ramp: float, work: Path) -> dict[str, dict[str, float]]:
    """OpenSTA: every power-clock, pass-gate and latch-gate port a clock of the SCRL
    cycle's period with the ramp as its transition, every node (n1, OUT, HOLD) at the
    reference load in all (pin capacitances plus a wire), one transition per period on
    every net (an item per cycle on Y). Per instance: internal, switching, leakage (W)."""
    lib = lib_of(c)
    net = power.read_netlist(BLOCK)
    clocks = [p for p in net.ports if p not in DATA_PORTS]
    period = sequence.TICKS * ramp
    loads = {}
    for name, pins in net.nets().items():
        if name not in NODES:
            continue
        pin_pf = switching_cap([lib.one("cell", net.instances[i][0]).one("pin", p) for i, p in pins])
        loads[name] = REF_LOAD_FF * 1e-3 - pin_pf
    kit = tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner(c)['kit_liberty']}.lib")
    script = [f"read_liberty {LIB / f'{lv.library_name(c)}.lib'}", f"read_liberty {kit}",
              f"read_verilog {BLOCK}", f"link_design {net.top}"]
    script += [f"create_clock -name {p} -period {period:g} [get_ports {p}]" for p in clocks]
    script += [f"set_clock_transition {ramp:g} [all_clocks]"]
    script += [f"set_load {v:.9f} [get_nets {n}]" for n, v in loads.items()]
    script += ["set_power_activity -global -activity 1 -duty 0.5",
               "report_power -instances [get_cells *] -digits 6", "puts LASPLIT-DONE"]
    (work / "power.tcl").write_text("\n".join(script) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], cwd=work,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert proc.returncode == 0 and "LASPLIT-DONE" in proc.stdout, proc.stdout
    num = r"(-?[\d.]+e[+-]\d+)"
    rows = {m.group(5): {"internal": float(m.group(1)), "switching": float(m.group(2)),
                         "leakage": float(m.group(3))}
            for m in re.finditer(rf"^\s*{num}\s+{num}\s+{num}\s+{num}\s+(\S+)$", proc.stdout, re.M)}
    assert set(rows) == set(net.instances), proc.stdout
    return rows


@pytest.mark.parametrize("c", CORNERS)
def test_report_power_adds_the_switching_term(c, tmp_path):
    ramp = RAMPS[1]
    period_s = sequence.TICKS * ramp * 1e-9
    rows = report_power(c, ramp, tmp_path)
    ours = power.energy(BLOCK, c, ramp, LIB)
    v = corner(c)["vdd_v"]
    switching_fj = 0.5 * REF_LOAD_FF * v ** 2                   # C V^2 / 2 a transition
    fj = {i: {k: w * period_s * 1e15 for k, w in r.items()} for i, r in rows.items()}
    print(f"\n{c}, ramp {ramp:g} ns, {REF_LOAD_FF:g} fF a node, one item per {period_s * 1e9:g} ns "
          f"(fJ an item): lasplit energy {ours.total_fj:.4f}; report_power:")
    for i, r in sorted(fj.items()):
        print(f"  {i}: internal {r['internal']:.4f}, switching {r['switching']:.4f}, "
              f"leakage {r['leakage']:.5f}; ours {ours.instance_fj()[i]:.4f}")
    total = sum(sum(r.values()) for r in fj.values())
    print(f"  total {total:.4f} fJ, {total / ours.total_fj:.0f} x ours; C V^2/2 = {switching_fj:.3f} fJ")
    lib = lib_of(c)
    pairs = [n for n in ours.nodes if n.reverse]
    for n in pairs:                                  # the gates: OpenSTA at the node's own load
        table = table_fj(lib, n.cell, ramp, REF_LOAD_FF)
        print(f"  {n.forward} internal {fj[n.forward]['internal'] / table:.3f} x the table")
        assert fj[n.forward]["internal"] >= table * (1 - 1e-4)
        for inst in (n.forward, n.reverse):          # each driver of the node: C V^2 / 2
            assert fj[inst]["switching"] == pytest.approx(switching_fj, rel=1e-3)
    latches = [n for n in ours.nodes if not n.reverse]
    for n in latches:         # the latch (Y an output): its table, and C V^2 / 2 on top
        print(f"  {n.forward} ({n.cell}): OpenSTA internal {fj[n.forward]['internal']:.4f} fJ, "
              f"switching {fj[n.forward]['switching']:.4f} fJ; its table {n.table_fj:.4f} fJ")
        assert fj[n.forward]["internal"] == pytest.approx(n.table_fj, rel=1e-3)
        assert fj[n.forward]["switching"] == pytest.approx(switching_fj, rel=1e-3)
    assert {n.net for n in ours.nodes} == set(NODES) and len(pairs) == 2 and len(latches) == 1
    assert total >= ours.total_fj + (2 * len(pairs) + len(latches)) * switching_fj


def test_the_command(capsys):
    """`lasplit energy` through the command: the report and exit 0; bad input one line
    on stderr and exit 2."""
    assert cli.main(["energy", str(BLOCK), "--ramp", "20n", "--lib", str(LIB)]) == 0
    assert "total, 3 SCRL nodes" in capsys.readouterr().out
    assert cli.main(["energy", "nowhere.v", "--ramp", "20n"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("lasplit: error: netlist not found"), err
