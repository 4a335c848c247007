"""Gate 9, the routed block: scrl_pipe2 (one scrl_nand2_1, three scrl_inv_1) through
OpenROAD-flow-scripts.

The flow runs once a session (about a minute), with the views of every lasplit cell
the netlist instantiates; then each gate reads what the tools wrote: routed netlist
untouched, Magic and KLayout DRC zero, netgen LVS a unique match, OpenSTA with every
instance on a Liberty cell and its checks reported, and the committed constraints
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
from lasplit.cells import names
from lasplit.errors import LasplitError
from lasplit.layout.build import build
from lasplit.signoff import block
from lasplit.signoff import drc as cell_drc
from lasplit.signoff.lvs import lvs as netgen_lvs
from lasplit.sim import characterize
from lasplit.spec import spec
from lasplit.views import power

pytestmark = pytest.mark.xdist_group("block")   # one xdist worker, its session fixtures

CASES = REPO / "tests" / "cases"
LIBERTY = REPO / "lib"                         # committed Liberty (`lasplit lib --corner tt,ss,ff`)
SDC_SPEC = spec()["block"]["sdc"]
NAND, INV = "scrl_nand2_1", "scrl_inv_1"
MASTERS = {NAND: 1, INV: 3}                    # the block as written: F1 the NAND, F2, R1, R2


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
    assert v["cells"] == block.cells() == [INV, NAND]
    assert sorted(v["lef"]) == sorted(v["gds"]) == sorted(MASTERS)
    die = re.search(r"^export DIE_AREA = (.+)$", block.CONFIG.read_text(), re.M).group(1)
    assert n["die"] == tuple(float(x) for x in die.split())
    assert n["logical"] == 4
    assert {m: k for m, k in n["masters"].items() if m in names()} == MASTERS == block.masters()
    assert set(n["masters"]) - set(MASTERS) <= {tech.TAP_CELL} | {
        f"{tech.REF_LIB}__fill_{k}" for k in (1, 2, 4, 8)}
    assert n["masters"][tech.TAP_CELL] > 0
    assert run["ok"], block.report(run)


# --- routed netlist: power-clock and pass nets untouched --------------------------

def test_netlist_untouched(run):
    assert run["netlist"]["ok"], run["netlist"]["problems"]
    for port in ("PHI1", "PHI1_B", "PSI3", "P1", "P2_B"):
        assert run["netlist"]["controls"][port], port
    assert {("F1", NAND, "P"), ("R1", INV, "P_B")} == set(run["netlist"]["controls"]["P1"])


def test_ports_on_left_edge(dump):
    """io.tcl: every port of the netlist, IN2 with the others, on the die's left edge."""
    ports = block.netlist_ports()
    assert "IN2" in ports and set(ports) <= set(dump["pins"])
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


def test_no_antenna_violation(dump):
    assert dump["antenna"] == 0


@pytest.mark.parametrize("damage", [_buffered, _resize("F2", "scrl_inv_2"), _resize("F1", "scrl_nand2_2"),
                                    _swapped, _nand_inputs_swapped, _touchable, _diode, _antenna,
                                    _pin_on_top, _pin_gone], ids=lambda f: f.__name__.strip("_"))
def test_netlist_damage_fails(dump, damage):
    assert block.netlist_check(dump)["ok"]
    result = block.netlist_check(damage(dump))
    assert not result["ok"] and result["problems"]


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
], ids=["R1_pass_gate", "F1_nand_inputs"])
def test_lvs_exchanged_pins_fail(lvs_files, tmp_path, master, inst, a, b):
    """Two nets of one cell exchanged in the schematic: netgen must not match."""
    bad = tmp_path / "exchanged.v"
    bad.write_text(_exchanged(lvs_files["pwr_v"].read_text(), master, inst, a, b))
    result = netgen_lvs(lvs_files["layout"], block.NAME, bad, block.NAME, tmp_path / "lvs",
                        leaves=block.leaf_spice())
    assert not result.ok


def test_lvs_leaves_are_the_netlist_cells():
    assert block.leaf_spice() == [tech.ref_file("spice", "spice"),
                                  *(REPO / "schematics" / f"{c}.cdl" for c in (INV, NAND))]


@pytest.mark.parametrize("cell", [INV, NAND])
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
    assert {i: lc for i, (_, lc) in s["cells"].items()} == block.instances() == {
        "F1": NAND, "F2": INV, "R1": INV, "R2": INV}
    assert s["paths"] >= 2 and s["violated"] == 0
    assert {"IN", "IN2", "RIN"} <= s["startpoints"]     # both NAND inputs are timed
    assert s["worst_max"] >= 0 and s["worst_min"] >= 0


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

def test_node_holds_as_the_scheme_gives():
    """n1 (F1, held by R1 on PSI2) is read by F2, which merges as R1 starts to merge: 0 ns
    to spare, by the scheme's ticks; OUT (F2, held by R2 on PSI3) by R1: one tick."""
    r = block.node_holds()
    assert r["ok"], r["problems"]
    ramp = spec()["block"]["ramp_ns"]
    assert {(net, who): round(slack / ramp, 9) for net, who, _, _, slack in r["rows"]} == \
        {("n1", "F2/A"): 0.0, ("OUT", "R1/A"): 1.0}


@pytest.mark.parametrize("patch,ok,slack", [
    (None, True, {("n1", "F2/A"): 0.0, ("OUT", "R1/A"): 2.0}),     # the SDC as committed
    ("psi2_merge_early", False, {("n1", "F2/A"): -0.01}),        # R1 merges earlier: n1 back early
    ("phi2_merge_late", False, {("n1", "F2/A"): -0.01}),         # F2 merges later
    ("psi3_merge_inside", True, {("OUT", "R1/A"): 0.0}),         # R2 merges a tick earlier: OUT in time
    ("psi3_merge_past", False, {("OUT", "R1/A"): -0.01}),        # and 0.01 ns more: too early
])
def test_node_holds_just_past(tmp_path, patch, ok, slack):
    """node_holds on a copy of the SDC with one clock edge moved by a deliberate test bug
    (tests/patches/sdc): just inside and just past each side of a node's hold."""
    sdc = block.SDC if patch is None else patches.apply(patches.path(f"sdc/{patch}.patch"), block.SDC,
                                                        tmp_path / "scrl_pipe2.sdc")
    r = block.node_holds(sdc=sdc)
    assert r["ok"] is ok, r
    got = {(net, who): s for net, who, _, _, s in r["rows"]}
    assert all(got[k] == pytest.approx(v, abs=1e-9) for k, v in slack.items()), r["rows"]


def test_node_holds_without_its_input(tmp_path):
    """The SDC missing, or without R1's power-clock (a deliberate test bug): refused, named."""
    with pytest.raises(LasplitError, match="SDC not found"):
        block.node_holds(sdc=tmp_path / "none.sdc")
    sdc = patches.apply(patches.path("sdc/no_psi2.patch"), block.SDC, tmp_path / "scrl_pipe2.sdc")
    with pytest.raises(LasplitError, match=r"R1: its PHI pin is on PSI2, no clock of .*scrl_pipe2\.sdc"):
        block.node_holds(sdc=sdc)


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


def node_loads_ff(run, corner: str, spef: Path | None = None) -> dict[str, float]:
    """fF of each SCRL node of the routed block at `corner` (lasplit.views.power.energy on
    routed.v): the Liberty capacitances of the lasplit pins the node drives plus its wire,
    the D_NET total of the corner's SPEF (or `spef`); the port load the SDC sets on OUT is
    left out, so the figure is the least load the node can present. LasplitError where a
    node is not in the SPEF or the SPEF cannot be read."""
    s = run["sta"][corner]
    rep = power.energy(run["flow"]["work"] / "signoff" / "routed.v", corner,
                       characterize.RAMPS_NS[0], s["liberty"].parent, spef or s["spef"])
    missing = [n.net for n in rep.nodes if n.wire_pf is None]
    if missing:
        raise LasplitError(f"SCRL nodes not in the SPEF: {', '.join(missing)}")
    return {n.net: n.load_pf * 1e3 for n in rep.nodes}


@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_routed_nodes_within_the_load_index(run, corner):
    """Every routed SCRL node's load lies within the Liberty's load index (no figure of the
    block is extrapolated), and the project's point below the spec's loads
    (characterize.LOAD_BELOW_SPEC_FF) lies below the least of them. Measured by the block's
    sign-off run of branch h-loads (python3 -m lasplit.signoff.block, the committed
    Liberty): n1 4.24 / 4.50 / 4.82 fF and OUT 5.41 / 5.73 / 6.12 fF at ff / tt / ss (the
    port's 5 fF aside)."""
    loads = node_loads_ff(run, corner)
    print(f"\nrouted SCRL node loads at {corner}: "
          + ", ".join(f"{n} {c:.4g} fF" for n, c in sorted(loads.items())))
    assert set(loads) == {"n1", "OUT"}, loads
    assert characterize.loads_outside(loads) == []
    assert characterize.LOAD_BELOW_SPEC_FF < min(loads.values())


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
    assert len(ports) == 12
    assert all(got["clocks"][c]["period"] == ticks * ramp for c in got["clocks"])
    assert all(got["clock_transition"][c] == ramp for c in ports)
    assert got["derate"] == {"early": SDC_SPEC["derate_early"], "late": SDC_SPEC["derate_late"]}
    assert got["max_transition"] == SDC_SPEC["max_transition_ns"]
    assert got["max_fanout"] == SDC_SPEC["max_fanout"]
    assert got["load"] == {"OUT": SDC_SPEC["output_load_pf"]}
    assert {p: d for p, (d, _) in got["input_delay"].items()} == {
        "IN": SDC_SPEC["input_delay_ns"], "IN2": SDC_SPEC["input_delay_ns"],
        "RIN": SDC_SPEC["input_delay_ns"]}
    assert got["input_delay"]["IN2"][1] == got["input_delay"]["IN"][1] == "PHI0"
    assert {p: d for p, (d, _) in got["output_delay"].items()} == {"OUT": SDC_SPEC["output_delay_ns"]}
    # the 6-phase scheme: PHI1 splits in tick 0, merges in tick 5; P1 falls in tick 4
    assert got["clocks"]["PHI1"]["wave"] == (0.5 * ramp, 5.5 * ramp)
    assert got["clocks"]["P1_B"]["wave"] == (4.5 * ramp, 10.5 * ramp)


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
        ("set_clock_transition {} [get_clocks {{PHI1 ", ramp, 0.01),
        ("-name PHI1 -period {} ", per, 0.01),
    ]:
        out += [(fmt.format(n(value)), fmt.format(n(value + d))) for d in (step, -step)]
    for name, edge, d in (("PSI2", 0, 0.01), ("P1", 1, -0.01)):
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
        (" P2 P2_B}]", " P2}]"),                                   # one clock without transition
        ("[get_ports {PHI2_B}]", "[get_ports {PHI2}]"),            # a clock on the wrong port
        (f"set_load {n(s['output_load_pf'])} [get_ports {{OUT}}]\n", ""),   # no load
        ("-hold -from [get_clocks {PSI2 PSI3}]", "-hold -from [get_clocks {PSI2}]"),       # one short
        ("-hold -from [get_clocks {PSI2 PSI3}]", "-hold -from [get_clocks {PSI2 PSI3 PHI2}]"),  # a forward one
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
], ids=["tick_table", "events", "clock_wave", "clock_pins"])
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
    assert block.instances() == {"F1": NAND, "F2": INV, "R1": INV, "R2": INV}
    assert block.masters() == MASTERS
    assert block.cells() == [INV, NAND] == [c for c in names() if c in MASTERS]


def _netlist(tmp_path, master: str) -> Path:
    path = tmp_path / "n.v"
    path.write_text(block.NETLIST.read_text().replace("scrl_inv_1   R2", f"{master} R2"))
    assert path.read_text() != block.NETLIST.read_text()
    return path


def test_kit_master_accepted(tmp_path):
    """A kit cell in the netlist brings its views with the platform: not a lasplit cell."""
    assert block.cells(_netlist(tmp_path, f"{tech.REF_LIB}__inv_1")) == [INV, NAND]


def test_unknown_master_refused(tmp_path):
    with pytest.raises(LasplitError, match="scrl_xor2_1"):
        block.cells(_netlist(tmp_path, "scrl_xor2_1"))


def test_config_names_the_netlist_cells(tmp_path):
    """config.mk's default cell list is the netlist's, set before it includes
    lib/lasplit.mk, which brings the views and hooks; one cell short, the list after the
    include, no include, or a fragment's variable set here fails."""
    text = block.CONFIG.read_text()
    assert block.check_config(text) == []
    line = f"export LASPLIT_CELLS ?= {INV} {NAND}"
    include = "include $(BLOCK_DIR)/../lib/lasplit.mk"
    assert line in text and include in text
    for bad in (f"export LASPLIT_CELLS ?= {INV}", f"export LASPLIT_CELLS ?= {INV} {NAND} scrl_xor2_1"):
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
    assert _make_value("ADDITIONAL_LEFS").split() == [str(REPO / "lib" / f"{c}.lef") for c in (INV, NAND)]
    assert _make_value("ADDITIONAL_GDS").split() == [
        str(REPO / "build" / c / f"{c}.gds") for c in (INV, NAND)]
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
    for c in (INV, NAND):
        (tmp_path / f"{c}.lef").write_text(f"MACRO {c}\nEND {c}\nEND LIBRARY\n")
        lib = gdstk.Library()
        lib.new_cell(c).add(gdstk.rectangle((0, 0), (1, 1)))
        lib.write_gds(str(tmp_path / f"{c}.gds"))
        lefs.append(tmp_path / f"{c}.lef")
        gds.append(tmp_path / f"{c}.gds")
    folder = tmp_path / "liberty"
    folder.mkdir()
    (folder / "lasplit_tt.lib").write_text(f'library ("lasplit_tt") {{\n  cell ("{INV}") {{ }}\n'
                                           f'  cell ("{NAND}") {{ }}\n}}\n')
    return {"lefs": lefs, "gds": gds, "liberty": folder}


def test_views_accepted(stubs):
    v = block.views(stubs["lefs"], stubs["gds"], stubs["liberty"])
    assert v["cells"] == [INV, NAND]
    assert v["lef"] == {c: (stubs["liberty"].parent / f"{c}.lef").resolve() for c in (INV, NAND)}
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
    assert block._paths([str(stubs["lefs"][0]), str(stubs["lefs"][1])]) == \
        block._paths([",".join(map(str, stubs["lefs"]))]) == stubs["lefs"]
    assert block._paths(None) is None
