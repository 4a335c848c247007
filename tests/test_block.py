"""Gate 9, the routed block: scrl_pipe2 (four scrl_inv_1) through OpenROAD-flow-scripts.

The flow runs once a session (about a minute); then each gate reads what the
tools wrote: routed netlist untouched, Magic and KLayout DRC zero, netgen LVS a
unique match, OpenSTA with every instance on a Liberty cell and its checks
reported, and the committed constraints equal to the spec. Every gate has its
case just past the limit that must fail.
"""
from __future__ import annotations

import copy
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import REPO
from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout.build import build
from lasplit.signoff import block
from lasplit.signoff import drc as cell_drc
from lasplit.signoff.lvs import lvs as netgen_lvs
from lasplit.spec import spec

pytestmark = pytest.mark.xdist_group("block")   # one xdist worker, its session fixtures

CASES = REPO / "tests" / "cases"
LIB = REPO / "lib" / "lasplit_tt.lib"          # committed Liberty (`lasplit lib --corner tt`)
SDC_SPEC = spec()["block"]["sdc"]


# --- the flow, once ---------------------------------------------------------------

@pytest.fixture(scope="session")
def run(tmp_path_factory) -> dict:
    """scrl_inv_1 built (GDS, LEF) and the block run through the flow and every gate."""
    tmp = tmp_path_factory.mktemp("block")
    views = build(block.CELL, tmp / "build", tmp / "lib")
    return block.signoff(tmp / "work", lef=views["lef"], lib=LIB, gds=views["gds"])


@pytest.fixture(scope="session")
def dump(run) -> dict:
    return block.parse_routed((run["flow"]["work"] / "signoff" / "routed.txt").read_text())


def test_flow_result(run):
    """The flow ran (its time is in the report) and kept the block as written, on the
    die config.mk asks for."""
    n = run["netlist"]
    assert run["flow"]["seconds"] > 0
    die = re.search(r"^export DIE_AREA = (.+)$", block.CONFIG.read_text(), re.M).group(1)
    assert n["die"] == tuple(float(x) for x in die.split())
    assert n["logical"] == 4 and n["masters"][block.CELL] == 4
    assert set(n["masters"]) - {block.CELL} <= {tech.TAP_CELL} | {
        f"{tech.REF_LIB}__fill_{k}" for k in (1, 2, 4, 8)}
    assert n["masters"][tech.TAP_CELL] > 0
    assert run["ok"], block.report(run)


# --- routed netlist: power-clock and pass nets untouched --------------------------

def test_netlist_untouched(run):
    assert run["netlist"]["ok"], run["netlist"]["problems"]
    for port in ("PHI1", "PHI1_B", "PSI3", "P1", "P2_B"):
        assert run["netlist"]["controls"][port], port


def _buffered(d: dict) -> dict:
    """A buffer between port PHI1 and F1.PHI (what CTS or repair_design would do)."""
    d = copy.deepcopy(d)
    d["insts"]["clkbuf_0_PHI1"] = (f"{tech.REF_LIB}__clkbuf_4", False)
    d["nets"]["PHI1"]["pins"] = {("clkbuf_0_PHI1", f"{tech.REF_LIB}__clkbuf_4", "A")}
    d["nets"]["clknet_0_PHI1"] = {"type": "CLOCK", "dont_touch": False, "routed": True,
                                  "ports": set(),
                                  "pins": {("clkbuf_0_PHI1", f"{tech.REF_LIB}__clkbuf_4", "X"),
                                           ("F1", block.CELL, "PHI")}}
    return d


def _resized(d: dict) -> dict:
    """F2 swapped for another master on the same nets."""
    d = copy.deepcopy(d)
    d["insts"]["F2"] = ("scrl_inv_2", False)
    for net in d["nets"].values():
        net["pins"] = {(i, "scrl_inv_2" if i == "F2" else m, p) for i, m, p in net["pins"]}
    return d


def _swapped(d: dict) -> dict:
    """R1's pass-gate controls exchanged."""
    d = copy.deepcopy(d)
    d["nets"]["P1"]["pins"] = {("F1", block.CELL, "P"), ("R1", block.CELL, "P")}
    d["nets"]["P1_B"]["pins"] = {("F1", block.CELL, "P_B"), ("R1", block.CELL, "P_B")}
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


@pytest.mark.parametrize("damage", [_buffered, _resized, _swapped, _touchable, _diode, _antenna])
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


def test_lvs_swapped_pass_gate_fails(lvs_files, tmp_path):
    """R1 with P1 and P1_B exchanged in the schematic: netgen must not match."""
    text = lvs_files["pwr_v"].read_text()
    m = re.search(r"scrl_inv_1 R1 \(.*?\);", text, re.S)
    inst = m.group(0)
    swapped = inst.replace(".P(P1_B)", ".P(@@)").replace(".P_B(P1)", ".P_B(P1_B)").replace(".P(@@)", ".P(P1)")
    assert swapped != inst
    bad = tmp_path / "swapped.v"
    bad.write_text(text.replace(inst, swapped))
    result = netgen_lvs(lvs_files["layout"], block.NAME, bad, block.NAME, tmp_path / "lvs",
                        leaves=block.leaf_spice())
    assert not result.ok


def test_lvs_missing_leaf_fails(lvs_files, tmp_path):
    """Without scrl_inv_1's schematic the cell is a black box: never a pass."""
    result = netgen_lvs(lvs_files["layout"], block.NAME, lvs_files["pwr_v"], block.NAME,
                        tmp_path / "lvs", leaves=block.leaf_spice()[:1])
    assert not result.ok


# --- STA ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_sta_checks_reported(run, corner):
    s = run["sta"][corner]
    assert s["ok"], s["problems"]
    assert set(s["cells"]) == {"F1", "F2", "R1", "R2"}
    assert all(lc == block.CELL for _, lc in s["cells"].values())
    assert s["paths"] >= 2 and s["violated"] == 0
    assert s["worst_max"] >= 0 and s["worst_min"] >= 0


@pytest.mark.parametrize("corner", spec()["signoff"]["liberty_corners"])
def test_sta_used_corner_rc(run, corner):
    """The SPEF came from the OpenRCX rules the spec pairs with the corner (the file
    OpenRCX says it read) and annotated every driver."""
    s = run["sta"][corner]
    assert s["rules"] == spec()["rc"][spec()["corners"][corner]["rc"]]
    assert "*D_NET" in s["spef"].read_text()
    assert "Found 0 unannotated drivers." in (s["spef"].parent / f"sta_{corner}.log").read_text()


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
        "IN": SDC_SPEC["input_delay_ns"], "RIN": SDC_SPEC["input_delay_ns"]}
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
        ("set_input_delay {} -clock PHI0", s["input_delay_ns"], 0.01),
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
    out += [
        (in_delay, in_delay.replace("PHI0", "PHI1")),             # launched by the wrong clock
        (" P2 P2_B}]", " P2}]"),                                   # one clock without transition
        ("[get_ports {PHI2_B}]", "[get_ports {PHI2}]"),            # a clock on the wrong port
        (f"set_load {n(s['output_load_pf'])} [get_ports {{OUT}}]\n", ""),   # no load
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


# --- the command --------------------------------------------------------------------

def test_main_refuses_missing_result(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "lasplit.signoff.block", "--no-flow",
                           "--work", str(tmp_path)], cwd=REPO, text=True, capture_output=True)
    assert proc.returncode == 2
    assert "no routed result" in proc.stderr


def test_missing_view_is_refused(tmp_path):
    lef, gds = tmp_path / "x.lef", tmp_path / "x.gds"
    lef.write_text("")
    gds.write_bytes(b"")
    with pytest.raises(LasplitError, match="lasplit lib --corner tt"):
        block.views(lef=lef, lib=tmp_path / "none.lib", gds=gds)
