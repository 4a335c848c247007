"""Gate 9, the routed block: scrl_pipe2 (one scrl_nand2_1, three scrl_inv_1, the latch
scrl_tgl_1 holding OUT on HOLD) through OpenROAD-flow-scripts.

The flow runs once a session (about a minute), with the views of every lasplit cell
the netlist instantiates; then each gate reads what the tools wrote: routed netlist
untouched, Magic and KLayout DRC zero, netgen LVS a unique match, OpenSTA with every
instance on a Liberty cell and its checks reported (the latch's time borrowed), each
node's hold and each latch turn from the SDC's waveforms, and the committed constraints
equal to the spec. Every gate has its case just past the limit that must fail.
"""
from __future__ import annotations

import copy
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import patches
from conftest import REPO
from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.layout.build import build
from lasplit.signoff import block
from lasplit.signoff import drc as cell_drc
from lasplit.signoff.lvs import lvs as netgen_lvs
from lasplit.sim import characterize
from lasplit.spec import spec
from lasplit.views import liberty as lv
from lasplit.views import power

pytestmark = pytest.mark.xdist_group("block")   # one xdist worker, its session fixtures

CASES = REPO / "tests" / "cases"
LIBERTY = REPO / "lib"                         # committed Liberty (`lasplit lib --corner tt,ss,ff`)
SDC_SPEC = spec()["block"]["sdc"]
NAND, INV, LATCH = "scrl_nand2_1", "scrl_inv_1", "scrl_tgl_1"
MASTERS = {NAND: 1, INV: 3, LATCH: 1}          # the block as written: F1 the NAND, F2, R1, R2, L3
INSTANCES = {"F1": NAND, "F2": INV, "R1": INV, "R2": INV, "L3": LATCH}
LATCH_CONTROLS = ("F3", "F3_B", "R3", "R3_B")


# --- the flow, once ---------------------------------------------------------------

@pytest.fixture(scope="session")
def run(tmp_path_factory) -> dict:
    """Every lasplit cell of the netlist built (GDS, LEF) and the block run through the
    flow and every gate, with the committed Liberty."""
    tmp = tmp_path_factory.mktemp("block")
    built = [build(c, tmp / "build", tmp / "lib") for c in block.cells()]
    return block.signoff(tmp / "work", lefs=[v["lef"] for v in built],
                         gds=[v["gds"] for v in built], liberty=LIBERTY)


@pytest.fixture(scope="session")
def dump(run) -> dict:
    return block.parse_routed((run["flow"]["work"] / "signoff" / "routed.txt").read_text())


def test_flow_result(run):
    """The flow ran (its time is in the report) with every cell's views, and kept the
    block as written, master by master, on the die config.mk asks for."""
    n = run["netlist"]
    assert run["flow"]["seconds"] > 0
    assert list(run["flow"]["stages"]) == list(block.STAGES.values())      # progress: a step a stage
    v = run["flow"]["views"]
    assert v["cells"] == block.cells() == [INV, NAND, LATCH]
    assert sorted(v["lef"]) == sorted(v["gds"]) == sorted(MASTERS)
    die = re.search(r"^export DIE_AREA = (.+)$", block.CONFIG.read_text(), re.M).group(1)
    assert n["die"] == tuple(float(x) for x in die.split())
    assert n["logical"] == 5
    assert {m: k for m, k in n["masters"].items() if m in names()} == MASTERS == block.masters()
    assert set(n["masters"]) - set(MASTERS) <= {tech.TAP_CELL} | {
        f"{tech.REF_LIB}__fill_{k}" for k in (1, 2, 4, 8)}
    assert n["masters"][tech.TAP_CELL] > 0
    assert run["ok"], block.report(run)


# --- routed netlist: power-clock and pass nets untouched --------------------------

def test_netlist_untouched(run):
    """Every control net from its port to its cell pins as written: a latch gate's to its
    one pin (each on a port of its own)."""
    assert run["netlist"]["ok"], run["netlist"]["problems"]
    for port in ("PHI1", "PHI1_B", "PSI3", "P1", "P2_B", *LATCH_CONTROLS):
        assert run["netlist"]["controls"][port], port
    assert {("F1", NAND, "P"), ("R1", INV, "P_B")} == set(run["netlist"]["controls"]["P1"])
    for port, pin in zip(LATCH_CONTROLS, ("F", "F_B", "R", "R_B")):
        assert run["netlist"]["controls"][port] == [("L3", LATCH, pin)], port
    assert run["netlist"]["lasplit"]["nets"]["HOLD"] == "node"


def test_ports_on_left_edge(dump):
    """io.tcl: every port of the netlist, IN2 and the latch's with the others, on the
    die's left edge."""
    ports = block.netlist_ports()
    assert {"IN2", "HOLD", "RHOLD", *LATCH_CONTROLS} <= set(ports) and set(ports) <= set(dump["pins"])
    for port in ports:
        assert all(x0 == dump["die"][0] for _, x0, *_ in dump["pins"][port]), port


def _buffered(d: dict) -> dict:
    """A buffer between port PHI1 and F1.PHI (what CTS or repair_design would do)."""
    d = copy.deepcopy(d)
    d["insts"]["clkbuf_0_PHI1"] = (f"{tech.REF_LIB}__clkbuf_4", False)
    d["nets"]["PHI1"]["pins"] = {("clkbuf_0_PHI1", f"{tech.REF_LIB}__clkbuf_4", "A")}
    d["nets"]["clknet_0_PHI1"] = {"type": "CLOCK", "dont_touch": False, "routed": True,
                                  "ports": set(),
                                  "pins": {("clkbuf_0_PHI1", f"{tech.REF_LIB}__clkbuf_4", "X"),
                                           ("F1", NAND, "PHI")}}
    return d


def _resize(inst: str, master: str):
    def damage(d: dict) -> dict:
        d = copy.deepcopy(d)
        d["insts"][inst] = (master, False)
        for net in d["nets"].values():
            net["pins"] = {(i, master if i == inst else m, p) for i, m, p in net["pins"]}
        return d
    damage.__name__ = f"_resized_{inst}"
    damage.__doc__ = f"{inst} swapped for {master} on the same nets."
    return damage


def _swapped(d: dict) -> dict:
    """R1's pass-gate controls exchanged."""
    d = copy.deepcopy(d)
    d["nets"]["P1"]["pins"] = {("F1", NAND, "P"), ("R1", INV, "P")}
    d["nets"]["P1_B"]["pins"] = {("F1", NAND, "P_B"), ("R1", INV, "P_B")}
    return d


def _nand_inputs_swapped(d: dict) -> dict:
    """F1's A on IN2 and B on IN: the NAND's inputs are not interchangeable."""
    d = copy.deepcopy(d)
    d["nets"]["IN"]["pins"] = {("F1", NAND, "B")}
    d["nets"]["IN2"]["pins"] = {("F1", NAND, "A")}
    return d


def _pin_on_top(d: dict) -> dict:
    """IN2's pin moved from the left edge to the top edge."""
    d = copy.deepcopy(d)
    top = d["die"][3]
    d["pins"]["IN2"] = [("met2", 30.0, top - 0.8, 30.3, top)]
    return d


def _pin_gone(d: dict) -> dict:
    d = copy.deepcopy(d)
    del d["pins"]["IN2"]
    return d


def _touchable(d: dict) -> dict:
    d = copy.deepcopy(d)
    d["nets"]["PSI2"]["dont_touch"] = False
    return d


def _diode(d: dict) -> dict:
    """An antenna diode hung on P2 (a cell on a pass-gate net, not in the netlist)."""
    d = copy.deepcopy(d)
    d["insts"]["ANTENNA_1"] = (f"{tech.REF_LIB}__diode_2", False)
    d["nets"]["P2"]["pins"].add(("ANTENNA_1", f"{tech.REF_LIB}__diode_2", "DIODE"))
    return d


def _antenna(d: dict) -> dict:
    """One net over the antenna ratio (check_antennas counts it)."""
    d = copy.deepcopy(d)
    d["antenna"] = 1
    return d


def _latch_gates_swapped(d: dict) -> dict:
    """L3's forward and reverse gates exchanged (F3 on L3/R, R3 on L3/F)."""
    d = copy.deepcopy(d)
    d["nets"]["F3"]["pins"] = {("L3", LATCH, "R")}
    d["nets"]["R3"]["pins"] = {("L3", LATCH, "F")}
    return d


def _latch_gate_on_a_rail(d: dict) -> dict:
    """L3's F on PHI2 (F2's rail) and port F3 left on nothing: a latch gate sharing a rail."""
    d = copy.deepcopy(d)
    d["nets"]["PHI2"]["pins"].add(("L3", LATCH, "F"))
    d["nets"]["F3"]["pins"] = set()
    return d


def _latch_gates_shared(d: dict) -> dict:
    """L3's R on F3's net and port R3 left on nothing: one control for both gates."""
    d = copy.deepcopy(d)
    d["nets"]["F3"]["pins"].add(("L3", LATCH, "R"))
    d["nets"]["R3"]["pins"] = set()
    return d


def _buffer_on_hold(d: dict) -> dict:
    """A buffer between L3's held node and the port HOLD."""
    d = copy.deepcopy(d)
    buf = f"{tech.REF_LIB}__buf_1"
    d["insts"]["hold_buf"] = (buf, False)
    d["nets"]["HOLD"]["pins"] = {("L3", LATCH, "Y"), ("hold_buf", buf, "A")}
    d["nets"]["HOLD"]["ports"] = set()
    d["nets"]["hold_buf_X"] = {"type": "SIGNAL", "dont_touch": False, "routed": True,
                               "ports": {"HOLD"}, "pins": {("hold_buf", buf, "X")}}
    return d


def test_no_antenna_violation(dump):
    assert dump["antenna"] == 0


@pytest.mark.parametrize("damage", [_buffered, _resize("F2", "scrl_inv_2"), _resize("F1", "scrl_nand2_2"),
                                    _resize("L3", f"{tech.REF_LIB}__dlxtp_1"), _swapped, _nand_inputs_swapped,
                                    _latch_gates_swapped, _latch_gate_on_a_rail, _latch_gates_shared,
                                    _buffer_on_hold, _touchable, _diode, _antenna,
                                    _pin_on_top, _pin_gone], ids=lambda f: f.__name__.strip("_"))
def test_netlist_damage_fails(dump, damage):
    assert block.netlist_check(dump)["ok"]
    result = block.netlist_check(damage(dump))
    assert not result["ok"] and result["problems"]


@pytest.mark.parametrize("damage", [_latch_gate_on_a_rail, _latch_gates_shared],
                         ids=lambda f: f.__name__.strip("_"))
def test_latch_gate_net_of_its_own(dump, damage):
    """check_lasplit alone, without the design (any routed result): a latch gate's net
    shared with a rail or another control fails, named."""
    assert block.check_lasplit(dump)["ok"]
    result = block.check_lasplit(damage(dump))
    assert not result["ok"] and any(p.startswith("latch-gate net") for p in result["problems"]), result


# --- DRC of the merged final GDS --------------------------------------------------

def test_drc_magic_zero(run):
    d = run["drc"]["magic"]
    assert d.count == 0 and d.clean, d.items[:10]


def test_drc_klayout_zero(run):
    d = run["drc"]["klayout"]
    assert d.count == 0 and d.clean, d.items[:10]


def _with_met1(gds: Path, out: Path, width: float) -> Path:
    """The final GDS plus one met1 bar of `width` in the empty margin of the die."""
    lib = gdstk.read_gds(str(gds))
    top = lib.top_level()[0]
    top.add(gdstk.rectangle((1.0, 1.0), (1.0 + width, 2.0), *tech.LAYERS["met1"]))
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("width,errors", [(0.14, False), (0.13, True)])
def test_drc_just_past(run, tmp_path, width, errors):
    """m1.1 (met1 width 0.14): a 0.13 bar is an error in both tools, a 0.14 bar in neither."""
    gds = _with_met1(run["gds"], tmp_path / "met1.gds", width)
    got = block.drc(gds, tmp_path / "drc")
    assert (got["magic"].count > 0) is errors, got["magic"].items
    assert (got["klayout"].count > 0) is errors, got["klayout"].items


def test_pins_to_drawing(tmp_path):
    """The flow's pin-only shapes (xx/16) of the top cell get their drawing (xx/20) copy;
    the cells below are left as they are (lasplit's cells must draw their own)."""
    lib = gdstk.Library()
    sub = lib.new_cell("sub")
    sub.add(gdstk.rectangle((0, 0), (1, 1), *tech.LAYERS["met1_pin"]))
    top = lib.new_cell("top")
    top.add(gdstk.Reference(sub), gdstk.rectangle((2, 0), (3, 0.3), *tech.LAYERS["met2_pin"]),
            gdstk.Label("P1", (2.5, 0.15), layer=69, texttype=5))
    lib.write_gds(str(tmp_path / "in.gds"))
    out = gdstk.read_gds(str(block.pins_to_drawing(tmp_path / "in.gds", tmp_path / "out.gds")))
    cells = {c.name: c for c in out.cells}
    drawn = [p.bounding_box() for p in cells["top"].polygons if (p.layer, p.datatype) == (69, 20)]
    assert [tuple(map(tuple, b)) for b in drawn] == [((2.0, 0.0), (3.0, 0.3))]
    assert not [p for p in cells["sub"].polygons if (p.layer, p.datatype) == (68, 20)]


# --- LVS ----------------------------------------------------------------------------

def test_lvs_unique_match(run):
    result = run["lvs"]
    assert result.ok, result.reasons
    assert "Circuits match uniquely." in result.report.read_text()


@pytest.fixture(scope="session")
def lvs_files(run) -> dict:
    sign = run["flow"]["work"] / "signoff"
    return {"layout": sign / "lvs" / f"{block.NAME}.lvs.spice", "pwr_v": sign / "routed_pwr.v"}


def _exchanged(text: str, master: str, inst: str, a: str, b: str) -> str:
    """The routed Verilog with two pin connections of one instance exchanged (.a(x) .b(y)
    -> .a(y) .b(x))."""
    m = re.search(rf"{master} {inst} \(.*?\);", text, re.S)
    body = m.group(0)
    x = re.search(rf"\.{a}\((\w+)\)", body).group(1)
    y = re.search(rf"\.{b}\((\w+)\)", body).group(1)
    new = body.replace(f".{a}({x})", "@@").replace(f".{b}({y})", f".{b}({x})").replace("@@", f".{a}({y})")
    assert new != body and x != y
    return text.replace(body, new)


@pytest.mark.parametrize("master,inst,a,b", [
    (INV, "R1", "P", "P_B"),        # R1's pass-gate controls
    (NAND, "F1", "A", "B"),         # the NAND's inputs: IN and IN2 exchanged
    (LATCH, "L3", "F", "R"),        # the latch's forward and reverse gates
    (LATCH, "L3", "F", "F_B"),      # the forward gate's nfet and pfet controls
    (LATCH, "L3", "AF", "AR"),      # the latch's forward and reverse data
], ids=["R1_pass_gate", "F1_nand_inputs", "L3_gates", "L3_forward_gate_b", "L3_data"])
def test_lvs_exchanged_pins_fail(lvs_files, tmp_path, master, inst, a, b):
    """Two nets of one cell exchanged in the schematic: netgen must not match."""
    bad = tmp_path / "exchanged.v"
    bad.write_text(_exchanged(lvs_files["pwr_v"].read_text(), master, inst, a, b))
    result = netgen_lvs(lvs_files["layout"], block.NAME, bad, block.NAME, tmp_path / "lvs",
                        leaves=block.leaf_spice())
    assert not result.ok


def test_lvs_leaves_are_the_netlist_cells():
    assert block.leaf_spice() == [tech.ref_file("spice", "spice"),
                                  *(REPO / "schematics" / f"{c}.cdl" for c in (INV, NAND, LATCH))]


@pytest.mark.parametrize("cell", [INV, NAND, LATCH])
def test_lvs_missing_leaf_fails(lvs_files, tmp_path, cell):
    """Without one cell's schematic that cell is a black box: never a pass."""
    leaves = [p for p in block.leaf_spice() if p.stem != cell]
    assert len(leaves) == len(block.leaf_spice()) - 1
    result = netgen_lvs(lvs_files["layout"], block.NAME, lvs_files["pwr_v"], block.NAME,
                        tmp_path / "lvs", leaves=leaves)
    assert not result.ok


# --- STA ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_sta_checks_reported(run, corner):
    s = run["sta"][corner]
    assert s["ok"], s["problems"]
    assert {i: lc for i, (_, lc) in s["cells"].items()} == block.instances() == INSTANCES
    assert s["paths"] >= 2 and s["violated"] == 0
    assert {"IN", "IN2", "RIN", "RHOLD", "L3"} <= s["startpoints"]     # both NAND inputs are timed
    assert s["worst_max"] >= 0 and s["worst_min"] >= 0


def _latch_checks(s: dict) -> dict[tuple[str, str, str], dict]:
    return {(c["type"], c["start"], c["end"]): c for c in s["checks"]}


@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_sta_times_the_latch(run, corner):
    """OpenSTA times OUT -> L3 as a level-sensitive latch on F3: OUT arrives while F3 is
    open, the path borrows time from F3's opening edge, within what AF's setup against
    F3's closing edge allows (margin >= 0); L3 -> HOLD from the borrowed time, captured
    at PSI3's rise; RHOLD's return against R3's closing edge (AR's setup and hold), the
    figures printed."""
    s = run["sta"][corner]
    c = _latch_checks(s)
    into = c[("max", "F2", "L3")]
    assert "level-sensitive latch clocked by F3" in into["end_kind"]
    assert 0 < into["borrow"] <= into["max_borrow"] and into["margin"] >= 0 and into["slack"] >= 0
    out = c[("max", "L3", "HOLD")]
    assert "clocked by PSI3" in out["end_kind"] and out["slack"] >= 0
    for kind in ("max", "min"):
        ar = c[(kind, "RHOLD", "L3")]
        assert "edge-triggered flip-flop clocked by R3" in ar["end_kind"] and ar["slack"] >= 0
    assert c[("min", "F2", "L3")]["slack"] >= 0
    print(f"\nSTA {corner}: OUT -> L3 borrows {into['borrow']:g} of {into['max_borrow']:g} ns "
          f"(margin {into['margin']:.3f} ns at F3's closing edge); L3 -> HOLD slack {out['slack']:g} ns; "
          f"RHOLD -> L3 (R3) setup {c[('max', 'RHOLD', 'L3')]['slack']:g}, hold "
          f"{c[('min', 'RHOLD', 'L3')]['slack']:g} ns; AF hold {c[('min', 'F2', 'L3')]['slack']:g} ns")


@pytest.mark.parametrize("patch", ["f3_close_early", "r3_close_early"])
def test_sta_latch_just_past_fails(run, tmp_path, patch):
    """A copy of the SDC with F3 closing before OUT can arrive (AF's setup), or R3
    closing a tick after RHOLD's return (AR's setup: more than a ramp at these ramps),
    by a deliberate test bug (tests/patches/sdc): OpenSTA reports the violation, exits 0,
    and the gate fails."""
    sdc = patches.apply(patches.path(f"sdc/{patch}.patch"), block.SDC, tmp_path / "scrl_pipe2.sdc")
    got = _sta_tt(run, tmp_path, sdc=sdc)
    assert not got["ok"] and got["violated"] > 0, got["problems"]
    end = {"f3_close_early": ("F2", "L3"), "r3_close_early": ("RHOLD", "L3")}[patch]
    assert _latch_checks(got)[("max", *end)]["slack"] < 0


def test_sta_hold_from_a_reverse_gate_is_no_data(run, tmp_path):
    """Without the SDC's false path, OpenSTA takes R1's split (PSI2) as a launch on n1 and
    finds F2/A's hold (the Liberty's) violated: the path the false path removes, and only
    that one. R1 drives n1 to the level F1 left; node_holds() checks n1's real return."""
    sign = run["flow"]["work"] / "signoff" / "sta"
    sdc = tmp_path / "no_false_path.sdc"
    sdc.write_text("".join(l for l in block.SDC.read_text().splitlines(True)
                           if not l.startswith("set_false_path")))
    text = block.run_sta(run["flow"]["work"] / "signoff" / "routed.v",
                         [LIBERTY / "lasplit_tt.lib", block.kit_liberty("tt")], tmp_path,
                         sign / f"{block.NAME}.tt.spef", sdc=sdc, tag="nofalse")
    s = block.parse_sta(text)
    assert not s["ok"] and s["worst_min"] < 0, s
    viol = [re.match(r"Startpoint: (\S+) .*?clocked by (\S+)\)\nEndpoint: (\S+)", "Startpoint: " + p,
                     re.S).groups() for p in text.split("Startpoint: ")[1:]
            if "Path Type: min" in p and "(VIOLATED)" in p]
    assert viol == [("R1", "PSI2", "F2")], viol


# --- node holds: each SCRL node back to vdd/2 after its readers merge ----------------

NODE_ROWS = {("n1", "F2/A"): 0.0, ("OUT", "R1/A"): 1.0, ("OUT", "L3/AF"): 5.0,
             ("OUT", "port OUT (PHI3)"): 0.0, ("HOLD", "port HOLD (PSI3)"): 0.0}
LATCH_TURNS = {"F3 fully open before OUT leaves vdd/2": 0.0,
               "OUT back at vdd/2 before F3 opens": 2.0,
               "HOLD back at vdd/2 (with RHOLD) before F3 opens": 1.0,
               "OUT at its level before F3 closes": 1.0,
               "F3 closed before R3 opens": 2.0,
               "RHOLD at HOLD's level before R3 opens": 0.0,
               "R3 fully open before RHOLD starts back": 3.0,
               "RHOLD back at vdd/2 before R3 closes": 1.0,
               "R3 closed before OUT leaves vdd/2 again": 0.0,
               "R3 closed before RHOLD leaves vdd/2 again": 4.0}


def test_node_holds_as_the_scheme_gives():
    """Slack in ticks, by the scheme: n1 (F1, held by R1 on PSI2) is read by F2, which
    merges as R1 starts to merge: 0; OUT (F2, held by R2 on PSI3) by R1: one tick; by the
    latch L3 until F3 has closed (tick 4): five; by the stage outside on PHI3: 0; HOLD
    (L3, back with RHOLD in R3's turn) by the stage on PSI3's phase: 0. Each of L3's turns,
    each ramp whole: F3 opens in the tick before OUT leaves, RHOLD takes HOLD's level in
    the tick before R3 opens, R3 closes in the tick before OUT leaves again: nothing to
    spare there."""
    r = block.node_holds()
    assert r["ok"], r["problems"]
    ramp = spec()["block"]["ramp_ns"]
    assert {(net, who): round(slack / ramp, 9) for net, who, _, _, slack in r["rows"]} == NODE_ROWS
    assert {(inst, turn): round(slack / ramp, 9) for inst, turn, slack in r["turns"]} == \
        {("L3", turn): s for turn, s in LATCH_TURNS.items()}
    print("\nnode holds (ns): " + "; ".join(f"{n} <- {w}: need {a:g}, back {b:g}, slack {s:g}"
                                            for n, w, a, b, s in r["rows"]))


@pytest.mark.parametrize("patch,ok,slack", [
    (None, True, {("n1", "F2/A"): 0.0, ("OUT", "R1/A"): 2.0, ("OUT", "L3/AF"): 10.0}),   # as committed
    ("psi2_merge_early", False, {("n1", "F2/A"): -0.01}),        # R1 merges earlier: n1 back early
    ("phi2_merge_late", False, {("n1", "F2/A"): -0.01}),         # F2 merges later
    ("psi3_merge_inside", True, {("OUT", "R1/A"): 0.0, ("OUT", "port OUT (PHI3)"): 0.0}),  # R2 a tick earlier
    ("psi3_merge_past", False, {("OUT", "R1/A"): -0.01}),        # and 0.01 ns more: too early
    ("f3_close_inside", True, {("OUT", "L3/AF"): 0.0}),          # F3 closed as OUT starts back
    ("f3_close_past", False, {("OUT", "L3/AF"): -0.01}),         # F3 closing while OUT moves
    ("phi4_return_early", False, {("HOLD", "port HOLD (PSI3)"): -0.01}),   # HOLD back before its reader merged
])
def test_node_holds_just_past(tmp_path, patch, ok, slack):
    """node_holds on a copy of the SDC with clock edges moved by a deliberate test bug
    (tests/patches/sdc): just inside and just past each side of a node's hold."""
    sdc = block.SDC if patch is None else patches.apply(patches.path(f"sdc/{patch}.patch"), block.SDC,
                                                        tmp_path / "scrl_pipe2.sdc")
    r = block.node_holds(sdc=sdc)
    assert r["ok"] is ok, r
    got = {(net, who): s for net, who, _, _, s in r["rows"]}
    assert all(got[k] == pytest.approx(v, abs=1e-9) for k, v in slack.items()), r["rows"]


@pytest.mark.parametrize("patch,ok,turns", [
    (None, True, {"F3 fully open before OUT leaves vdd/2": 0.0}),
    ("f3_open_past", False, {"F3 fully open before OUT leaves vdd/2": -0.01}),   # F3 opening as OUT moves
    ("f3_close_inside", True, {"F3 closed before R3 opens": 0.0}),
    ("f3_close_past", False, {"F3 closed before R3 opens": -0.01}),
])
def test_latch_turns_just_past(tmp_path, patch, ok, turns):
    """The latch's turns on a copy of the SDC (tests/patches/sdc): F3 opening 0.01 ns late
    opens it while OUT already moves; F3 closing in tick 9 is closed just as OUT starts
    back, 0.01 ns later still closing (and R3, opening in tick 10, opens before it is
    closed); each refused, named."""
    sdc = block.SDC if patch is None else patches.apply(patches.path(f"sdc/{patch}.patch"), block.SDC,
                                                        tmp_path / "scrl_pipe2.sdc")
    r = block.node_holds(sdc=sdc)
    assert r["ok"] is ok, r
    got = {turn: s for inst, turn, s in r["turns"] if inst == "L3"}
    assert all(got[k] == pytest.approx(v, abs=1e-9) for k, v in turns.items()), r["turns"]
    if not ok:
        assert any(p.startswith("latch L3 (scrl_tgl_1): ") and k in p for k in turns for p in r["problems"])


def test_node_holds_without_its_input(tmp_path):
    """The SDC missing, or without R1's power-clock or L3's F3 (deliberate test bugs):
    refused, named."""
    with pytest.raises(LasplitError, match="SDC not found"):
        block.node_holds(sdc=tmp_path / "none.sdc")
    sdc = patches.apply(patches.path("sdc/no_psi2.patch"), block.SDC, tmp_path / "scrl_pipe2.sdc")
    with pytest.raises(LasplitError, match=r"R1: its PHI pin is on PSI2, no clock of .*scrl_pipe2\.sdc"):
        block.node_holds(sdc=sdc)
    sdc = patches.apply(patches.path("sdc/no_f3.patch"), block.SDC, tmp_path / "no_f3" / "scrl_pipe2.sdc")
    with pytest.raises(LasplitError, match=r"L3: its F pin is on F3, no clock of .*scrl_pipe2\.sdc"):
        block.node_holds(sdc=sdc)


def test_node_holds_latch_data_from_a_port(tmp_path):
    """A latch whose AF comes from a block port: when AF leaves and returns is not known
    here: refused, named (no check that cannot run passes)."""
    text = block.NETLIST.read_text().replace(".AF(OUT)", ".AF(RIN)")
    assert text != block.NETLIST.read_text()
    net = tmp_path / "af_port.v"
    net.write_text(text)
    with pytest.raises(LasplitError, match="L3: its forward data RIN has no lasplit driver"):
        block.node_holds(net)


def test_node_without_its_reverse_gate_fails(tmp_path):
    """Without R1, n1 goes back with F1's merge, long before F2 merges."""
    text = block.NETLIST.read_text()
    line = next(l for l in text.splitlines(True) if re.match(r"\s*scrl_inv_1\s+R1\b", l))
    net = tmp_path / "no_r1.v"
    net.write_text(text.replace(line, ""))
    r = block.node_holds(net)
    assert not r["ok"] and any("node n1" in p and "F2" in p for p in r["problems"]), r


@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_sta_used_corner_rc(run, corner):
    """The SPEF came from the OpenRCX rules the spec pairs with the corner (the file
    OpenRCX says it read) and annotated every driver."""
    s = run["sta"][corner]
    assert s["rules"] == spec()["rc"][spec()["corners"][corner]["rc"]]
    assert "*D_NET" in s["spef"].read_text()
    assert "Found 0 unannotated drivers." in (s["spef"].parent / f"sta_{corner}.log").read_text()


def node_report(run, corner: str, spef: Path | None = None) -> power.Report:
    """lasplit.views.power.energy on the routed block's routed.v at `corner`, with the
    corner's SPEF (or `spef`). LasplitError where a node is not in the SPEF or the SPEF
    cannot be read."""
    s = run["sta"][corner]
    rep = power.energy(run["flow"]["work"] / "signoff" / "routed.v", corner,
                       characterize.RAMPS_NS[0], s["liberty"].parent, spef or s["spef"])
    missing = [n.net for n in rep.nodes if n.wire_pf is None]
    if missing:
        raise LasplitError(f"SCRL nodes not in the SPEF: {', '.join(missing)}")
    return rep


def node_loads_ff(run, corner: str, spef: Path | None = None) -> dict[str, float]:
    """fF of each SCRL node of the routed block at `corner` (node_report): the Liberty
    capacitances of the lasplit pins the node drives plus its wire, the D_NET total of
    the corner's SPEF (or `spef`); the port load the SDC sets on OUT and HOLD is left out,
    and so is what a node drives through a latch's open gate, so the figure is the least
    load the node can present. Besides the nodes the block's cells drive, RHOLD, the
    latch's reverse data (its AR pin and its wire), which the stage restoring HOLD drives."""
    rep = node_report(run, corner, spef)
    out = {n.net: (n.pins_pf + n.wire_pf) * 1e3 for n in rep.nodes}
    lib = lv.read(run["sta"][corner]["liberty"])
    ar = float(lib.one("cell", LATCH).one("pin", "AR").attr("capacitance"))
    out["RHOLD"] = (ar + power.read_spef(spef or run["sta"][corner]["spef"])["RHOLD"]) * 1e3
    return out


def load_index_ff(lib: lv.Group, cell: str) -> list[float]:
    """The load index (fF) of the tables a cell's output is read from: its energy table's."""
    y = lib.one("cell", cell).one("pin", get(cell).output)
    return [x * 1e3 for x in y.one("internal_power").one("rise_power").floats("index_2")]


UNMET_LOADS = "Routed block scrl_pipe2: the latch's held node HOLD within scrl_tgl_1's load index"
UNMET_LOAD_ENTRY = re.compile(r"(\w+) (\w+): ([\d.]+) fF")


def unmet_load_problems(outside: dict[tuple[str, str], float], within: list[tuple[str, str]],
                        text: str) -> list[str]:
    """Each load outside its index held in UNMET.md's row UNMET_LOADS as "NODE CORNER: x fF"
    with x within 1 % of the load measured; a node within its index not named there."""
    rows = [r for r in (re.split(r"\s*\|\s*", l.strip().strip("|").strip()) for l in text.splitlines()
                        if l.startswith("|")) if r and r[0].startswith(UNMET_LOADS)]
    held = {(n, c): float(x) for r in rows for n, c, x in UNMET_LOAD_ENTRY.findall(r[2] if len(r) > 2 else "")}
    out = [f"{n} {c}: {x:.4g} fF outside its table's load index, and UNMET.md's row '{UNMET_LOADS}' "
           f"does not hold it (it holds {held.get((n, c))})"
           for (n, c), x in outside.items() if (n, c) not in held or abs(held[(n, c)] - x) > 0.01 * x]
    out += [f"{n} {c} lies within its load index but UNMET.md still names it" for n, c in within if (n, c) in held]
    return out


@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_routed_nodes_within_the_load_index(run, corner):
    """Every routed SCRL node's least load lies within the load index of the tables that
    read it (no figure of the block extrapolated): n1, OUT and RHOLD (read by the SCRL
    gates' tables, whose index starts at the project's point below the spec's loads,
    characterize.LOAD_BELOW_SPEC_FF), HOLD (the latch's own tables), and the loads
    `lasplit energy` reads the figures at (OUT's with HOLD's added) within them too. The
    project's point lies below the least of them. Where a node lies outside, UNMET.md
    holds it with its measured load (unmet_load_problems): HOLD, which nothing in the
    block reads, is its wire alone, below the latch's first load point (2 fF; the
    latch's Liberty lacks the 0.5 fF point the gates' have). Measured by the block's
    sign-off run of branch h-block (the committed Liberty): n1 3.50 / 3.72 / 3.98 fF,
    OUT 7.55 / 7.91 / 8.39 fF, HOLD 1.28 / 1.37 / 1.47 fF and RHOLD 2.23 / 2.27 / 2.32 fF
    at ff / tt / ss (the ports' 5 fF aside)."""
    loads = node_loads_ff(run, corner)
    lib = lv.read(run["sta"][corner]["liberty"])
    rep = node_report(run, corner)
    reader = {n.net: n.cell for n in rep.nodes} | {"RHOLD": INV}     # RHOLD: a gate outside
    print(f"\nrouted SCRL node loads at {corner}: "
          + ", ".join(f"{n} {c:.4g} fF (index from {load_index_ff(lib, reader[n])[0]:g})"
                      for n, c in sorted(loads.items())))
    assert set(loads) == {"n1", "OUT", "HOLD", "RHOLD"}, loads
    outside, within = {}, []
    for n, c in loads.items():
        index = load_index_ff(lib, reader[n])
        if characterize.loads_outside({n: c}, index):
            outside[(n, corner)] = c
        else:
            within.append((n, corner))
    assert unmet_load_problems(outside, within, (REPO / "UNMET.md").read_text()) == []
    assert set(outside) <= {("HOLD", corner)}, outside
    for n in rep.nodes:       # the loads the energy is read at: OUT's carries HOLD's
        assert characterize.loads_outside({n.net: n.load_pf * 1e3}, load_index_ff(lib, n.cell)) == [] \
            or (n.net, corner) in outside, (n.net, n.load_pf)
    assert characterize.LOAD_BELOW_SPEC_FF < min(loads.values())


def test_unmet_loads_just_past():
    """The UNMET.md check of the loads: a load held within 1 % passes, 2 % off fails, a
    load outside and not held fails, a load within and still held fails."""
    text = f"| {UNMET_LOADS} | x | HOLD tt: 1.373 fF; HOLD ss: 1.473 fF | y |\n"
    assert unmet_load_problems({("HOLD", "tt"): 1.373 * 1.009}, [], text) == []
    assert unmet_load_problems({("HOLD", "tt"): 1.373 * 1.02}, [], text) != []
    assert unmet_load_problems({("HOLD", "ff"): 1.282}, [], text) != []
    assert unmet_load_problems({}, [("HOLD", "ss")], text) != []
    assert unmet_load_problems({("HOLD", "tt"): 1.373}, [], text.replace(UNMET_LOADS, "other")) != []


def test_routed_node_loads_need_the_spef(run, tmp_path):
    """A SPEF without n1's D_NET, or without its capacitance unit, cannot give the loads."""
    text = run["sta"]["tt"]["spef"].read_text()
    num = re.search(r"^(\*\d+) n1\s*$", text, re.M).group(1)      # *NAME_MAP entry
    cut = re.sub(rf"^\*D_NET {re.escape(num)} .*?^\*END\s*$", "", text, count=1, flags=re.S | re.M)
    nounit = re.sub(r"^\*C_UNIT .*$", "", text, count=1, flags=re.M)
    assert cut != text and nounit != text
    for name, bad, msg in (("cut", cut, "not in the SPEF: n1"), ("nounit", nounit, "no \\*C_UNIT")):
        (tmp_path / f"{name}.spef").write_text(bad)
        with pytest.raises(LasplitError, match=msg):
            node_loads_ff(run, "tt", tmp_path / f"{name}.spef")


def test_sta_black_box_fails(run, tmp_path):
    """OpenSTA without lasplit's Liberty: black boxes, exit 0; the gate must fail."""
    text = block.run_sta(run["flow"]["work"] / "signoff" / "routed.v", [block.kit_liberty("tt")],
                         tmp_path, None, tag="bb")
    got = block.parse_sta(text)
    assert not got["ok"]
    assert any("no liberty_cell" in p for p in got["problems"])


def _sta_text(run) -> str:
    return (run["sta"]["tt"]["spef"].parent / "sta_tt.log").read_text()


def _sta_tt(run, tmp_path, spef=None, sdc=block.SDC) -> dict:
    """OpenSTA at tt on the routed netlist as sta() runs it, with another SPEF or SDC."""
    s = run["sta"]["tt"]
    text = block.run_sta(run["flow"]["work"] / "signoff" / "routed.v",
                         [s["liberty"], block.kit_liberty("tt")], tmp_path,
                         spef or s["spef"], sdc=sdc, tag="case")
    return block.parse_sta(text)


def test_sta_unannotated_net_fails(run, tmp_path):
    """A SPEF without the parasitics of one net (n1): OpenSTA reads it, exits 0, and
    leaves F1/Y and R1/Y unannotated; the gate must fail."""
    text = run["sta"]["tt"]["spef"].read_text()
    num = re.search(r"^(\*\d+) n1\s*$", text, re.M).group(1)      # *NAME_MAP entry
    cut = re.sub(rf"^\*D_NET {re.escape(num)} .*?^\*END\s*$", "", text, count=1, flags=re.S | re.M)
    assert cut != text
    (tmp_path / "cut.spef").write_text(cut)
    got = _sta_tt(run, tmp_path, spef=tmp_path / "cut.spef")
    assert not got["ok"]
    assert any("unannotated drivers" in p for p in got["problems"]), got["problems"]


def test_sta_limit_fails(run, tmp_path):
    """max_transition below the slews of the routed block: OpenSTA lists violators, exits 0."""
    text = block.SDC.read_text()
    old = f"set_max_transition {block._num(SDC_SPEC['max_transition_ns'])} "
    assert old in text
    (tmp_path / "tight.sdc").write_text(text.replace(old, "set_max_transition 0.5 "))
    got = _sta_tt(run, tmp_path, sdc=tmp_path / "tight.sdc")
    assert any(p.startswith("limit violations") for p in got["problems"]), got["problems"]


def test_sta_annotation_parse(run):
    """The annotation report is required, and one unannotated driver fails."""
    text = _sta_text(run)
    assert block.parse_sta(text)["ok"]
    one = text.replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n F1/Y", 1)
    assert one != text and not block.parse_sta(one)["ok"]
    gone = re.sub(r"^Found \d+ unannotated drivers\.\n", "", text, flags=re.M)
    assert gone != text and not block.parse_sta(gone)["ok"]


def test_sta_violation_fails(run):
    text = _sta_text(run)
    assert block.parse_sta(text)["ok"]
    bad = re.sub(r"(\s)([\d.]+)(\s+slack) \(MET\)", r"\1-0.001\3 (VIOLATED)", text, count=1)
    assert bad != text
    assert not block.parse_sta(bad)["ok"]


def test_sta_negative_delay_fails(run):
    """A negative wire delay (a port measured at another library's thresholds) fails."""
    text = _sta_text(run)
    bad = re.sub(r"^(\s+[\d.]+\s+)[\d.]+(\s+[\d.]+ [\^v] OUT \(out\))", r"\1-1.371\2",
                 text, count=1, flags=re.M)
    assert bad != text
    assert any("negative delay" in p for p in block.parse_sta(bad)["problems"])


def test_sta_setup_warning_fails(run):
    text = _sta_text(run).replace("LASPLIT-SECTION check_setup\n",
                                  "LASPLIT-SECTION check_setup\nWarning: There is 1 unconstrained endpoint.\n  OUT\n")
    assert not block.parse_sta(text)["ok"]


# --- committed constraints against the spec ----------------------------------------

def test_sdc_equals_spec():
    assert block.check_sdc(block.SDC.read_text()) == []
    assert block.SDC.read_text() == block.sdc_text()


def test_corners_equal_spec():
    assert block.check_corners(block.CORNERS_TCL.read_text()) == []
    assert block.CORNERS_TCL.read_text() == block.corners_text()
    for name, c in spec()["corners"].items():
        assert block.corner_rules_path(name).name == spec()["rc"][c["rc"]]


def test_sdc_values():
    """The committed SDC states the spec's figures (read back from the file)."""
    got = block.parse_sdc(block.SDC.read_text())
    ramp, ticks = spec()["block"]["ramp_ns"], spec()["block"]["ticks_per_cycle"]
    ports = [c for c in got["clocks"] if got["clocks"][c]["port"]]
    assert len(ports) == 16
    assert all(got["clocks"][c]["period"] == ticks * ramp for c in got["clocks"])
    assert all(got["clock_transition"][c] == ramp for c in ports)
    assert got["derate"] == {"early": SDC_SPEC["derate_early"], "late": SDC_SPEC["derate_late"]}
    assert got["max_transition"] == SDC_SPEC["max_transition_ns"]
    assert got["max_fanout"] == SDC_SPEC["max_fanout"]
    assert got["load"] == {"OUT": SDC_SPEC["output_load_pf"], "HOLD": SDC_SPEC["output_load_pf"]}
    assert {p: d for p, (d, _) in got["input_delay"].items()} == {
        "IN": SDC_SPEC["input_delay_ns"], "IN2": SDC_SPEC["input_delay_ns"],
        "RIN": SDC_SPEC["input_delay_ns"], "RHOLD": SDC_SPEC["input_delay_ns"]}
    assert got["input_delay"]["IN2"][1] == got["input_delay"]["IN"][1] == "PHI0"
    assert got["input_delay"]["RHOLD"][1] == "PHI4"
    assert got["input_delay_fall"] == {"RHOLD": (SDC_SPEC["input_delay_ns"], "PHI4")}   # its return
    assert got["input_transition"] == {p: ramp for p in ("IN", "IN2", "RIN", "RHOLD")}
    assert {p: d for p, (d, _) in got["output_delay"].items()} == {
        "OUT": SDC_SPEC["output_delay_ns"], "HOLD": SDC_SPEC["output_delay_ns"]}
    assert got["output_delay"]["HOLD"][1] == "PSI3"
    # the 6-phase scheme: PHI1 splits in tick 0, merges in tick 5; P1 falls in tick 4;
    # the latch: F3 opens in tick 1, closes in tick 4; R3 opens in tick 7, closes in tick 1
    assert got["clocks"]["PHI1"]["wave"] == (0.5 * ramp, 5.5 * ramp)
    assert got["clocks"]["P1_B"]["wave"] == (4.5 * ramp, 10.5 * ramp)
    assert got["clocks"]["F3"]["wave"] == (1.5 * ramp, 4.5 * ramp)
    assert got["clocks"]["R3"]["wave"] == (7.5 * ramp, 13.5 * ramp)
    assert got["clocks"]["R3_B"]["wave"] == (1.5 * ramp, 7.5 * ramp)


def _sdc_just_past() -> list[tuple[str, str]]:
    """(line part as written, the same one step past) for every SDC figure, each side.

    Built from the spec and the scheme, so no figure is typed here a second time."""
    s, n = SDC_SPEC, block._num
    ramp, per = spec()["block"]["ramp_ns"], block.period_ns()
    out = []
    for fmt, value, step in [
        ("set_timing_derate -early {}\n", s["derate_early"], 0.01),
        ("set_timing_derate -late {}\n", s["derate_late"], 0.01),
        ("set_max_transition {} ", s["max_transition_ns"], 0.01),
        ("set_max_fanout {} ", s["max_fanout"], 1),
        ("set_load {} ", s["output_load_pf"], 0.0001),
        ("set_input_delay {} -clock PHI0 [get_ports {{IN}}]", s["input_delay_ns"], 0.01),
        ("set_input_delay {} -clock PHI0 [get_ports {{IN2}}]", s["input_delay_ns"], 0.01),
        ("set_input_delay {} -clock PHI3", s["input_delay_ns"], 0.01),
        ("set_output_delay {} -clock PHI3", s["output_delay_ns"], 0.01),
        ("set_input_delay {} -clock PHI4 [get_ports {{RHOLD}}]", s["input_delay_ns"], 0.01),
        ("set_input_delay {} -clock PHI4 -clock_fall", s["input_delay_ns"], 0.01),
        ("set_output_delay {} -clock PSI3", s["output_delay_ns"], 0.01),
        ("set_load {} [get_ports {{HOLD}}]", s["output_load_pf"], 0.0001),
        ("set_input_transition {} [get_ports", ramp, 0.01),
        ("set_clock_transition {} [get_clocks {{PHI1 ", ramp, 0.01),
        ("-name PHI1 -period {} ", per, 0.01),
    ]:
        out += [(fmt.format(n(value)), fmt.format(n(value + d))) for d in (step, -step)]
    for name, edge, d in (("PSI2", 0, 0.01), ("P1", 1, -0.01), ("F3", 1, 0.01), ("R3_B", 0, -0.01)):
        w = block.clocks()[name]["wave"]
        moved = tuple(x + d * (i == edge) for i, x in enumerate(w))
        wave = "-waveform {{{} {}}} [get_ports {{{}}}]"
        out.append((wave.format(n(w[0]), n(w[1]), name), wave.format(n(moved[0]), n(moved[1]), name)))
    in_delay = f"set_input_delay {n(s['input_delay_ns'])} -clock PHI0"
    in2 = f"{in_delay} [get_ports {{IN2}}]"
    out += [
        (in_delay, in_delay.replace("PHI0", "PHI1")),             # launched by the wrong clock
        (in2, in2.replace("PHI0", "PHI3")),                       # IN2 not launched with IN
        (in2 + "\n", ""),                                          # IN2 unconstrained
        (" P2 P2_B F3", " P2 F3"),                                 # one clock without transition
        (" R3 R3_B}]", " R3}]"),                                   # a latch gate's, likewise
        ("[get_ports {PHI2_B}]", "[get_ports {PHI2}]"),            # a clock on the wrong port
        ("-waveform {3 9} [get_ports {F3}]", "-waveform {3 9} [get_ports {R3}]"),   # F3 on R3's port
        (f"set_load {n(s['output_load_pf'])} [get_ports {{OUT}}]\n", ""),   # no load
        ("-hold -from [get_clocks {PSI2 PSI3}]", "-hold -from [get_clocks {PSI2}]"),       # one short
        ("-hold -from [get_clocks {PSI2 PSI3}]", "-hold -from [get_clocks {PSI2 PSI3 PHI2}]"),  # a forward one
        ("-clock PSI3 [get_ports {HOLD}]", "-clock PHI3 [get_ports {HOLD}]"),      # HOLD read by another stage
        ("set_input_delay 0 -clock PHI4 -clock_fall -add_delay [get_ports {RHOLD}]\n", ""),   # its return untimed
        ("-clock_fall -add_delay [get_ports {RHOLD}]", "-clock_fall -add_delay [get_ports {RIN}]"),  # another's
        ("[get_ports {IN IN2 RIN RHOLD}]", "[get_ports {IN IN2 RIN}]"),            # RHOLD at slew 0
        ("[get_ports {IN IN2 RIN RHOLD}]", "[get_ports {IN IN2 RIN RHOLD F3}]"),   # a control's slew set
    ]
    return out


SDC_JUST_PAST = _sdc_just_past()


@pytest.mark.parametrize("old,new", SDC_JUST_PAST)
def test_sdc_just_past_fails(old, new):
    text = block.SDC.read_text()
    assert old in text
    assert block.check_sdc(text.replace(old, new, 1)) != []


@pytest.mark.parametrize("name,key,value", [
    ("tt", "rules", "rules.openrcx.sky130A.max.calibre"),
    ("ss", "rules", "rules.openrcx.sky130A.nom.calibre"),
    ("ff", "rc", "nom"),
    ("tt", "rules", "rules.openrcx.sky130A.nom.spef_extractor"),
])
def test_corners_just_past_fails(name, key, value):
    text = block.CORNERS_TCL.read_text()
    line = next(l for l in text.splitlines() if l.strip().startswith(name + " "))
    bad_line = re.sub(rf"\b{key} \S+", f"{key} {value}", line)
    assert bad_line != line
    assert block.check_corners(text.replace(line, bad_line)) != []


# --- the clocking scheme and its page (block/README.md) -----------------------------

def test_scheme_follows_its_rules():
    """SCHEME: every rail pair the same trapezoid, each node's events in order, the ring
    of [block] stages closing; a cycle of at least 2d + 6 ticks."""
    assert block.scheme_problems() == []
    b = spec()["block"]
    d = b["ticks_per_cycle"] // b["stages"]
    assert b["ticks_per_cycle"] >= 2 * d + 6 and b["stages"] * d == b["ticks_per_cycle"]
    assert [t for t, _, _ in block.node_events()] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12]


@pytest.mark.parametrize("kind,ticks,ok", [
    ("P", (10, 4), True), ("P", (10, 3), False),    # hand-off after R_k splits (tick 3)
    ("P", (10, 5), False),                           # ... and before F_k merges (tick 5)
    ("P", (9, 4), True), ("P", (8, 4), False),       # P back after R_k merges (tick 8)
    ("P", (11, 4), True), ("P", (12, 4), False),     # ... and before the next split (tick 12)
    ("PSI", (0, 5), False),                          # R_k splits with F_(k+1), not after it
    ("PSI", (2, 7), False),                          # R_k splits with the hand-off
    ("PHI", (0, 6), False),                          # PHI a tick longer than PSI
], ids=["as", "handoff_early", "handoff_late", "p_back_9", "p_back_8", "p_back_11", "p_back_12",
        "psi_early", "psi_late", "phi_longer"])
def test_scheme_rules_just_past(kind, ticks, ok):
    scheme = {**block.SCHEME, kind: ticks}
    assert (block.scheme_problems(scheme) == []) is ok, block.scheme_problems(scheme)


def test_latch_in_the_scheme():
    """L3's events, ticks after F2's split (OUT valid): F3 closes in tick 2, R3 opens in 5,
    OUT goes back in 8 while HOLD holds, RHOLD returns in 9, R3 closes in 11 with F3's
    opening for the next item; the latch's own events one a tick but R3's closing and
    F3's opening; the neighbours of HOLD and RHOLD as the SDC's clocks of those ports."""
    ev = {key: tick for tick, key, _ in block.latch_events()}
    assert ev == {"AF valid": 0, "F off": 2, "Y read": 3, "AR valid": 4, "R on": 5, "AF back": 8,
                  "Y done": 8, "AR back": 9, "R off": 11, "F on": 11, "next AF": 12}
    own = [ev[k] for k in block.LATCH_OWN]
    assert len(set(own)) == len(own) - 1 and ev["R off"] == ev["F on"]
    assert block.SHARED_TICK == ("R off", "F on")
    assert [(k, ev[k] + 2) for k in ("F off", "R on", "AR back")] == [("F off", 4), ("R on", 7),
                                                                       ("AR back", 11)]   # block ticks
    clocks = {**block.PORT_CLOCKS, **block.VIRTUAL_CLOCKS}
    (_, k), = [c for c in block.latch_gates() if c[0] == "F"]
    assert clocks[block.DATA_PORTS["HOLD"][1]] == (block.LATCH_NEIGHBOURS["reader"][0],
                                                   k + block.LATCH_NEIGHBOURS["reader"][1])
    assert clocks[block.DATA_PORTS["RHOLD"][1]] == (block.LATCH_NEIGHBOURS["restorer"][0],
                                                    k + block.LATCH_NEIGHBOURS["restorer"][1])
    assert block.RETURN_PORTS == ("RHOLD",)


@pytest.mark.parametrize("latch,ok,words", [
    ({"F": (9, 0), "R": (3, 9)}, True, None),                  # as committed
    ({"F": (9, 5), "R": (6, 9)}, True, None),                  # F3 closes the tick before OUT starts back
    ({"F": (9, 6), "R": (6, 9)}, False, "Fk falls"),           # ... in the tick OUT starts back
    ({"F": (10, 0), "R": (3, 9)}, False, "Fk rises for the next item"),   # F3 opens as OUT moves
    ({"F": (8, 0), "R": (3, 8)}, True, None),                  # F3 a tick earlier, R3 too
    ({"F": (9, 0), "R": (3, 10)}, False, "Rk falls"),          # R3 closes as OUT moves
    ({"F": (9, 0), "R": (3, 7)}, False, "Rk falls"),           # R3 closes while RHOLD returns
    ({"F": (9, 0), "R": (2, 9)}, False, "Rk rises"),           # R3 opens as RHOLD moves
    ({"F": (9, 2), "R": (2, 9)}, False, "Fk falls"),           # R3 opens with F3's closing
], ids=["as", "f_close_9", "f_close_10", "f_open_2", "earlier", "r_close_2", "r_close_11",
        "r_open_6", "f_r_together"])
def test_latch_scheme_just_past(latch, ok, words):
    """scheme_problems on the latch's ticks (block ticks in the ids): a latch whose gate
    opens across a voltage or closes while its input moves is refused, naming the event."""
    got = block.scheme_problems({**block.SCHEME, **latch})
    assert (got == []) is ok, got
    if words:
        assert any(p.startswith("latch: ") and words in p for p in got), got


@pytest.mark.parametrize("ticks,ok", [(12, True), (13, False), (10, False)])
def test_scheme_ring_closes(monkeypatch, ticks, ok):
    """6 stages d = ticks // 6 apart close only if 6 d is the cycle."""
    monkeypatch.setattr(block, "_b", lambda: {**spec()["block"], "ticks_per_cycle": ticks})
    problems = block.scheme_problems()
    assert (not any("does not close" in p for p in problems)) is ok, problems


def test_sdc_refused_from_a_broken_scheme(monkeypatch):
    monkeypatch.setattr(block, "SCHEME", {**block.SCHEME, "P": (10, 3)})
    with pytest.raises(LasplitError, match="hand-off"):
        block.sdc_text()


def test_scheme_page_equals_the_scheme():
    """block/README.md holds the tables SCHEME and the spec give: the tick table, node
    n_k's events and the SDC's clocks (`python3 -m lasplit.signoff.block --write`)."""
    text = block.SCHEME_PAGE.read_text()
    assert block.page_with_tables(text) == text
    assert "[block/README.md](block/README.md)" in (REPO / "README.md").read_text()


@pytest.mark.parametrize("old,new", [
    ("PSI2    .  .  .  /  S  S  S  S  \\  .  .  .", "PSI2    .  .  .  /  S  S  S  \\  .  .  .  ."),
    ("| 4 | hand-off", "| 3 | hand-off"),
    ("| P1 | P1 | 10 | 4 | {21 33} |", "| P1 | P1 | 10 | 4 | {21 34} |"),
    ("| P2 | P2 | 0 | 6 | {1 13} | F2/P, R2/P_B |", "| P2 | P2 | 0 | 6 | {1 13} | F2/P |"),
    ("F3      L  /  H  H  \\  L", "F3      L  /  H  H  H  \\"),
    ("| 9 | 11 | AR back", "| 9 | 0 | AR back"),
    ("| R3 | R3 | 7 | 1 | {15 27} | L3/R |", "| R3 | R3 | 7 | 0 | {15 25} | L3/R |"),
], ids=["tick_table", "events", "clock_wave", "clock_pins", "latch_ticks", "latch_events", "latch_clock"])
def test_scheme_page_damaged_fails(old, new):
    text = block.SCHEME_PAGE.read_text()
    assert text.count(old) == 1
    bad = text.replace(old, new)
    assert block.page_with_tables(bad) != bad


@pytest.mark.parametrize("name", list(block.PAGE_TABLES))
def test_scheme_page_without_a_table_fails(name):
    text = block.SCHEME_PAGE.read_text().replace(f"<!-- end {name} -->", "")
    with pytest.raises(LasplitError, match=name):
        block.page_with_tables(text)


# --- the command --------------------------------------------------------------------

def test_main_refuses_missing_result(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "lasplit.signoff.block", "--no-flow",
                           "--work", str(tmp_path)], cwd=REPO, text=True, capture_output=True)
    assert proc.returncode == 2
    assert "no routed result" in proc.stderr


# --- cells from the netlist, and their views ---------------------------------------

def test_cells_from_netlist():
    assert block.instances() == INSTANCES
    assert block.masters() == MASTERS
    assert block.cells() == [INV, NAND, LATCH] == [c for c in names() if c in MASTERS]
    assert block.instances_of_family("scrl_latch") == ["L3"]


def _netlist(tmp_path, master: str) -> Path:
    path = tmp_path / "n.v"
    path.write_text(block.NETLIST.read_text().replace("scrl_inv_1   R2", f"{master} R2"))
    assert path.read_text() != block.NETLIST.read_text()
    return path


def test_kit_master_accepted(tmp_path):
    """A kit cell in the netlist brings its views with the platform: not a lasplit cell."""
    assert block.cells(_netlist(tmp_path, f"{tech.REF_LIB}__inv_1")) == [INV, NAND, LATCH]


def test_unknown_master_refused(tmp_path):
    with pytest.raises(LasplitError, match="scrl_xor2_1"):
        block.cells(_netlist(tmp_path, "scrl_xor2_1"))


def test_config_names_the_netlist_cells(tmp_path):
    """config.mk's default cell list is the netlist's, set before it includes
    lib/lasplit.mk, which brings the views and hooks; one cell short, the list after the
    include, no include, or a fragment's variable set here fails."""
    text = block.CONFIG.read_text()
    assert block.check_config(text) == []
    line = f"export LASPLIT_CELLS ?= {INV} {NAND} {LATCH}"
    include = "include $(BLOCK_DIR)/../lib/lasplit.mk"
    assert line in text and include in text
    for bad in (f"export LASPLIT_CELLS ?= {INV} {NAND}", f"export LASPLIT_CELLS ?= {INV} {NAND} {LATCH} scrl_xor2_1"):
        assert block.check_config(text.replace(line, bad)) != []
    assert block.check_config(text.replace(include, "")) != []
    assert block.check_config(text.replace(line + "\n", "").replace(include, include + "\n" + line)) != []
    for var in block.FRAGMENT_SETS:
        assert block.check_config(text + f"export {var} = $(BLOCK_DIR)/x\n") != [], var


def _make_value(var: str, *overrides: str) -> str:
    """What make expands a variable of config.mk to (with command-line overrides)."""
    proc = subprocess.run(["make", "-s", "-f", str(block.CONFIG), "--eval", f"show: ; @echo $({var})",
                           "show", *overrides], text=True, capture_output=True, cwd=REPO)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.strip()


def test_config_lists(tmp_path):
    """Through lib/lasplit.mk, ADDITIONAL_LEFS/GDS hold every cell's view by default;
    block.py's make line overrides them; the fragment's hook keeps the nets."""
    assert _make_value("ADDITIONAL_LEFS").split() == [str(REPO / "lib" / f"{c}.lef") for c in (INV, NAND, LATCH)]
    assert _make_value("ADDITIONAL_GDS").split() == [
        str(REPO / "build" / c / f"{c}.gds") for c in (INV, NAND, LATCH)]
    lefs = [tmp_path / f"{c}.lef" for c in (INV, NAND)]
    for f in lefs:
        f.write_text((REPO / "lib" / f.name).read_text())
    assert _make_value("ADDITIONAL_LEFS", f"LASPLIT_LEFS={lefs[0]} {lefs[1]}").split() == list(map(str, lefs))
    assert _make_value("ADDITIONAL_GDS", "LASPLIT_GDS=/x/a.gds /x/b.gds") == "/x/a.gds /x/b.gds"
    assert _make_value("POST_SYNTH_TCL") == str(REPO / "block" / "dont_touch.tcl")


@pytest.fixture
def stubs(tmp_path) -> dict:
    """A LEF and a GDS per cell, and a Liberty folder: enough for views() to accept."""
    lefs, gds = [], []
    for c in (INV, NAND, LATCH):
        (tmp_path / f"{c}.lef").write_text(f"MACRO {c}\nEND {c}\nEND LIBRARY\n")
        lib = gdstk.Library()
        lib.new_cell(c).add(gdstk.rectangle((0, 0), (1, 1)))
        lib.write_gds(str(tmp_path / f"{c}.gds"))
        lefs.append(tmp_path / f"{c}.lef")
        gds.append(tmp_path / f"{c}.gds")
    folder = tmp_path / "liberty"
    folder.mkdir()
    (folder / "lasplit_tt.lib").write_text(f'library ("lasplit_tt") {{\n  cell ("{INV}") {{ }}\n'
                                           f'  cell ("{NAND}") {{ }}\n  cell ("{LATCH}") {{ }}\n}}\n')
    return {"lefs": lefs, "gds": gds, "liberty": folder}


def test_views_accepted(stubs):
    v = block.views(stubs["lefs"], stubs["gds"], stubs["liberty"])
    assert v["cells"] == [INV, NAND, LATCH]
    assert v["lef"] == {c: (stubs["liberty"].parent / f"{c}.lef").resolve() for c in (INV, NAND, LATCH)}
    assert v["gds"][NAND].name == f"{NAND}.gds"
    assert v["liberty"] == {"tt": (stubs["liberty"] / "lasplit_tt.lib").resolve()}


def test_missing_view_is_refused(stubs, tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(LasplitError, match="lasplit lib --corner tt"):
        block.views(stubs["lefs"], stubs["gds"], tmp_path / "empty")
    with pytest.raises(LasplitError, match="not a folder"):         # a Liberty file, not its folder
        block.views(stubs["lefs"], stubs["gds"], stubs["liberty"] / "lasplit_tt.lib")
    with pytest.raises(LasplitError, match="lasplit lib --corner ss"):
        block.views(stubs["lefs"], stubs["gds"], stubs["liberty"], corners=["tt", "ss"])


@pytest.mark.parametrize("case,match", [
    ("no NAND LEF", f"0 lef views of {NAND}.*lasplit build {NAND}"),
    ("two NAND GDS", f"2 gds views of {NAND}"),
    ("stray LEF", "defines no cell"),
    ("missing GDS file", f"gds view missing.*lasplit build {NAND}"),
    ("Liberty without the NAND", f"no cell {NAND}"),
    ("Liberty without the latch", f"no cell {LATCH}"),
])
def test_views_refused(stubs, tmp_path, case, match):
    lefs, gds = list(stubs["lefs"]), list(stubs["gds"])
    if case == "no NAND LEF":
        lefs = lefs[:1]
    elif case == "two NAND GDS":
        gds.append(tmp_path / "copy.gds")
        (tmp_path / "copy.gds").write_bytes(gds[1].read_bytes())
    elif case == "stray LEF":
        (tmp_path / "kit.lef").write_text("MACRO sky130_fd_sc_hd__inv_1\nEND sky130_fd_sc_hd__inv_1\n")
        lefs.append(tmp_path / "kit.lef")
    elif case == "missing GDS file":
        gds[1].unlink()
    elif case == "Liberty without the NAND":
        lib = stubs["liberty"] / "lasplit_tt.lib"
        lib.write_text(lib.read_text().replace(f'cell ("{NAND}")', 'cell ("other")'))
    elif case == "Liberty without the latch":
        lib = stubs["liberty"] / "lasplit_tt.lib"
        lib.write_text(lib.read_text().replace(f'cell ("{LATCH}")', 'cell ("other")'))
    with pytest.raises(LasplitError, match=match):
        block.views(lefs, gds, stubs["liberty"])


def test_flow_errors_named():
    """A failed flow is reported by the tools' own error lines, not the make noise after them."""
    log = ("[INFO DRT-0165] Start pin access.\n[ERROR DRT-0073] No access point for F1/A (scrl_nand2_1).\n"
           "Error: global_route.tcl, 121 DRT-0073\nmake: *** [do-5_1_grt] Error 1\n")
    assert block.flow_errors(log) == ["[ERROR DRT-0073] No access point for F1/A (scrl_nand2_1)."]
    assert block.flow_errors(log.replace("[ERROR", "[WARNING")) == []


def test_flow_stages_read_from_the_log():
    """The step lines of an ORFS log, by stage number; anything else is no step."""
    assert block.flow_stage("/opt/orfs/flow/scripts/flow.sh 3_4_place_resized resize") == 3
    assert block.flow_stage("/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl "
                            "/w/logs/sky130hd/d/base/1_2_yosys.log") == 1
    assert block.flow_stage("Running resize.tcl, stage 3_4_place_resized") is None
    assert block.flow_stage("[INFO DPL-0303] Running algorithm for global swaps.") is None


FAKE_STEPS = ["1_synth synth_odb", "2_1_floorplan floorplan", "2_4_floorplan_pdn pdn", "3_3_place_gp global_place",
              "4_1_cts cts", "5_1_grt global_route", "5_2_route detail_route", "6_1_fill density_fill"]


def _fake_flow(tmp_path, monkeypatch, fail: str | None = None) -> Path:
    """A FLOW_HOME whose Makefile prints the step lines of a flow (and fails at `fail`)."""
    home = tmp_path / "flow"
    home.mkdir()
    lines = []
    for step in FAKE_STEPS:
        lines.append(f"\t@echo '{home}/scripts/flow.sh {step}'")
        if fail and step.startswith(fail):
            lines += ["\t@echo '[ERROR GRT-0116] Global routing finished with congestion.'", "\t@exit 1"]
            break
    (home / "Makefile").write_text("finish route:\n" + "\n".join(lines) + "\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return home


def test_flow_progress_a_line_a_stage(tmp_path, monkeypatch, capfd):
    """run_orfs says each stage as the flow starts the next (one line each off a terminal)
    and times them."""
    _fake_flow(tmp_path, monkeypatch)
    r = block.run_orfs(block.CONFIG, tmp_path / "work", target="finish", what="fake flow")
    assert list(r["stages"]) == list(block.STAGES.values())
    err = capfd.readouterr().err.splitlines()
    assert err[0] == "fake flow: 6 stages"
    assert [re.match(r"fake flow: (\d)/6 (\w+)", l).groups() for l in err[1:7]] == \
        [(str(k), v) for k, v in block.STAGES.items()]
    assert err[7].startswith("fake flow: 6/6 done in ")


def test_flow_failure_names_its_stage(tmp_path, monkeypatch, capfd):
    _fake_flow(tmp_path, monkeypatch, fail="5_1_grt")
    with pytest.raises(LasplitError, match=r"fake flow failed in route .*\[ERROR GRT-0116\]"):
        block.run_orfs(block.CONFIG, tmp_path / "work", target="finish", what="fake flow")
    err = capfd.readouterr().err
    assert "fake flow: 4/6 cts" in err and "fake flow: stopped at 4/6" in err
    with pytest.raises(LasplitError, match="flow target 'lvs'"):
        block.run_orfs(block.CONFIG, tmp_path / "work", target="lvs")


def test_main_check_refuses(tmp_path):
    """--check: one line and exit 2 for a missing odb, or --reference alone."""
    for args in (["--check", str(tmp_path / "none.odb")], ["--reference", str(tmp_path / "none.odb")]):
        proc = subprocess.run([sys.executable, "-m", "lasplit.signoff.block", *args], cwd=REPO,
                              text=True, capture_output=True)
        assert proc.returncode == 2
        assert len(proc.stderr.strip().splitlines()) == 1 and proc.stderr.startswith("lasplit: error: ")


def test_main_takes_lists(stubs):
    """--lef and --gds repeated or as comma lists give the same list."""
    assert block._paths([str(f) for f in stubs["lefs"]]) == \
        block._paths([",".join(map(str, stubs["lefs"]))]) == stubs["lefs"]
    assert block._paths(None) is None
