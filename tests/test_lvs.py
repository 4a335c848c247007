"""Gate 2, LVS: scrl_inv_1 extracted by Magic against its hand schematic, judged by netgen.

netgen exits 0 whatever it finds; each damage below must fail the gate while the
intact layout and the exact schematic pass. The rails connect no device of the
cell, so the cell alone pairs them by name: the row gate (the cell between kit
tap cells) sees which rail is which by what the taps tie it to.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import REPO
import lvs_damage as damage
from lasplit import tech
from lasplit.cells import get, schematic
from lasplit.errors import LasplitError
from lasplit.signoff import extract
from lasplit.signoff.lvs import ROW_NETS, kit_devices, lvs, lvs_cell, lvs_row
from layout_cases import cases, damaged

pytestmark = pytest.mark.xdist_group("lvs")   # one xdist worker, its session fixtures

CELL = "scrl_inv_1"
KIT_INV = tech.KIT_INV
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="session")
def built(cell_build) -> Path:
    """scrl_inv_1 built once (GDS, CDL, LEF) into a session folder."""
    return cell_build


@pytest.fixture(scope="session")
def layout(built) -> Path:
    """The LVS netlist of the intact layout."""
    return extract.lvs_netlist(extract.cell_gds(CELL, built), CELL, built / "lvs_layout")


def check(layout_spice: Path, schem: Path, work: Path, top: str = CELL, leaves=()):
    return lvs(layout_spice, CELL, schem, top, work, leaves=leaves)


# --- the gate: intact layout against the hand schematic --------------------------

def clean_match(res) -> str:
    """The report of a passing LVS: a unique match with no property or port error."""
    assert res.ok, res.reasons
    report = res.report.read_text()
    assert "Final result: Circuits match uniquely." in report
    assert "Property errors" not in report and "port errors" not in report
    return report


def test_lvs_cell_matches_uniquely(built):
    report = clean_match(lvs_cell(CELL, built))
    # the rails carry no device in this cell: they still pair, by name, as ports
    pins = re.findall(r"^(\S+)\s+\|(\S+)\s*$", report.split("Subcircuit pins:")[-1], re.M)
    assert {(a, b) for a, b in pins if a in get(CELL).PORTS} == {(p, p) for p in get(CELL).PORTS}


def test_extracted_lvs_netlist_has_every_port(layout):
    head = next(l for l in layout.read_text().splitlines() if l.startswith(".subckt"))
    assert set(head.split()[2:]) == set(get(CELL).PORTS)


# --- (a) a node's contacts removed, (b) an inner node cut: only LVS sees these ----

def _damaged(built, tmp_path, make, *args):
    out = tmp_path / "damaged.gds"
    what = make(extract.cell_gds(CELL, built), CELL, *args, out)
    net = extract.lvs_netlist(out, CELL, tmp_path / "ext")
    return what, check(net, schematic(CELL), tmp_path / "lvs")


def test_input_gate_contact_removed_fails(built, tmp_path):
    what, res = _damaged(built, tmp_path, damage.remove_gate_contacts, "A")
    assert not res.ok, what
    assert any("port" in r or "pin" in r for r in res.reasons), res.reasons


def test_inner_node_diffusion_contact_removed_fails(built, tmp_path):
    what, res = _damaged(built, tmp_path, damage.remove_inner_ndiff_contacts)
    assert not res.ok, what
    assert "nets count: layout 10, schematic 9" in res.reasons, res.reasons


def test_inner_node_strap_cut_fails(built, tmp_path):
    what, res = _damaged(built, tmp_path, damage.cut_inner_strap)
    assert not res.ok, what
    assert "nets count: layout 10, schematic 9" in res.reasons, res.reasons


# --- the row: kit tap | cell | kit tap, against the row's schematic -----------------

def test_row_lvs_matches_uniquely(built):
    res = lvs_row(CELL, built)
    clean_match(res)
    # the row's ports are the taps' rails; the cell's rail and well ports sit on them by role
    sch = (res.report.parent / "row.spice").read_text()
    conn = next(l for l in sch.splitlines() if l.startswith("X0 ")).split()[1:-1]
    mod = get(CELL)
    assert conn == [ROW_NETS.get(mod.ROLES[p], p) for p in mod.PORTS]
    assert {ROW_NETS[mod.ROLES[p]] for p in ("VPWR", "VPB")} == {"VPWR"}
    assert {ROW_NETS[mod.ROLES[p]] for p in ("VGND", "VNB")} == {"VGND"}


@pytest.mark.parametrize("case", cases("lvs_rails.toml"), ids=lambda c: c["name"])
def test_row_lvs_sees_which_rail_is_which(built, case, tmp_path):
    damaged(extract.cell_gds(CELL, built), case["ops"], tmp_path / CELL / f"{CELL}.gds")
    res = lvs_row(CELL, tmp_path)
    if case["problem"]:
        assert not res.ok and any(case["problem"] in r for r in res.reasons), res.reasons
    else:
        assert res.ok, res.reasons


# --- (c) property, (d) black box, (e) port: damaged schematics ---------------------

def _case(name: str) -> Path:
    return CASES / f"{name}.cdl"


def _body(path: Path) -> list[str]:
    return [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("*")]


@pytest.mark.parametrize("name,lines", [
    ("lvs_prop_w0365", 2), ("lvs_prop_w0355", 2), ("lvs_prop_pw0426", 2), ("lvs_prop_l0152", 2),
    ("lvs_bb_device", 2), ("lvs_port_extra", 2), ("lvs_port_renamed", 6),
    ("lvs_bb_subckt", 3)])
def test_cases_differ_from_the_schematic_as_described(name, lines):
    """Each damaged schematic is the hand schematic with its one change (no stale case)."""
    a, b = _body(schematic(CELL)), _body(_case(name))
    assert len(set(a) ^ set(b)) == lines, set(a) ^ set(b)


@pytest.mark.parametrize("name,value", [
    ("lvs_prop_w0365", "0.365"), ("lvs_prop_w0355", "0.355"),
    ("lvs_prop_pw0426", "0.426"), ("lvs_prop_l0152", "0.152")])
def test_property_error_just_past_fails(layout, tmp_path, name, value):
    """W or L 1.3-1.4 % off (netgen's kit tolerance is 1 %), each device kind, each side."""
    res = check(layout, _case(name), tmp_path)
    assert not res.ok
    assert any(r.startswith("property errors") and value in r for r in res.reasons), res.reasons


def test_exact_schematic_just_inside_passes(layout, tmp_path):
    res = check(layout, schematic(CELL), tmp_path)
    assert res.ok, res.reasons


def test_undefined_device_is_a_black_box(layout, tmp_path):
    res = check(layout, _case("lvs_bb_device"), tmp_path)
    assert not res.ok
    assert any("black box" in r and "special_nfet_01v8_undefined" in r for r in res.reasons), res.reasons


def test_missing_subcircuit_is_a_black_box(layout, tmp_path):
    res = check(layout, _case("lvs_bb_subckt"), tmp_path)
    assert not res.ok
    assert any("black box" in r and "scrl_tgate" in r for r in res.reasons), res.reasons


def test_extra_port_fails(layout, tmp_path):
    res = check(layout, _case("lvs_port_extra"), tmp_path)
    assert not res.ok
    assert any("VX" in r for r in res.reasons), res.reasons


def test_renamed_port_fails(layout, tmp_path):
    res = check(layout, _case("lvs_port_renamed"), tmp_path)
    assert not res.ok
    assert any("port" in r for r in res.reasons), res.reasons


# --- hierarchy: leaf SPICE on the schematic side (as the routed block uses it) -----

def _layout_block(layout: Path, tmp_path: Path) -> Path:
    """A two-instance layout netlist over the extracted cell, pins in Magic's order."""
    text = layout.read_text()
    ports = next(l for l in text.splitlines() if l.startswith(f".subckt {CELL} ")).split()[2:]
    inst = []
    for i, (a, y) in enumerate((("A", "MID"), ("MID", "Y"))):
        conn = {**{p: p for p in ports}, "A": a, "Y": y}
        inst.append(f"X{i} " + " ".join(conn[p] for p in ports) + f" {CELL}")
    block = (".subckt lvs_block A Y P P_B PHI PHI_B VGND VNB VPB VPWR\n"
             + "\n".join(inst) + "\n.ends\n")
    out = tmp_path / "block_layout.spice"
    out.write_text(text + block)
    return out


def test_block_with_leaf_spice_passes(layout, tmp_path):
    res = lvs(_layout_block(layout, tmp_path), "lvs_block", CASES / "lvs_block.spice",
              "lvs_block", tmp_path, leaves=[schematic(CELL)])
    assert res.ok, res.reasons


def test_block_without_leaf_spice_fails(layout, tmp_path):
    res = lvs(_layout_block(layout, tmp_path), "lvs_block", CASES / "lvs_block.spice",
              "lvs_block", tmp_path)
    assert not res.ok
    assert any("black box" in r and CELL in r for r in res.reasons), res.reasons


def test_black_boxes_on_both_sides_fail_although_netgen_matches(tmp_path):
    """netgen pairs two undefined cells by their pins and calls it a unique match."""
    copy = tmp_path / "block_layout.spice"
    copy.write_text((CASES / "lvs_block.spice").read_text())
    res = lvs(copy, "lvs_block", CASES / "lvs_block.spice", "lvs_block", tmp_path)
    assert "Final result: Circuits match uniquely." in res.report.read_text()
    assert not res.ok
    assert any("black box" in r and CELL in r for r in res.reasons), res.reasons


# --- the kit reference and bad input --------------------------------------------

def test_kit_inv_extracted_matches_kit_spice(tmp_path):
    gds = extract.kit_cell_netlist(KIT_INV, tmp_path).parent / f"{KIT_INV}.gds"
    net = extract.lvs_netlist(gds, KIT_INV, tmp_path / "lvs")
    res = lvs(net, KIT_INV, tech.ref_file("spice", "spice"), KIT_INV, tmp_path / "lvs")
    assert res.ok, res.reasons


def test_forward_reference_in_leaf_spice_is_no_black_box(tmp_path):
    """The kit SPICE calls nand2_2 before defining it: netgen says 'undefined', wrongly."""
    name = "sky130_fd_sc_hd__nand2_2"
    gds = extract.kit_cell_netlist(name, tmp_path).parent / f"{name}.gds"
    cell = extract.lvs_netlist(gds, name, tmp_path / "lvs")
    ports = next(l for l in cell.read_text().splitlines() if l.startswith(f".subckt {name} ")).split()[2:]
    top = ".subckt lvs_nand X0 X1 X2 X3 X4 X5 X6\nXU " + " ".join(
        f"X{extract.kit_ports(name).index(p)}" for p in ports) + f" {name}\n.ends\n"
    lay = tmp_path / "lay.spice"
    lay.write_text(cell.read_text() + top)
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt lvs_nand X0 X1 X2 X3 X4 X5 X6\nXU X0 X1 X2 X3 X4 X5 X6 " + name + "\n.ends\n")
    res = lvs(lay, "lvs_nand", sch, "lvs_nand", tmp_path / "lvs", leaves=[tech.ref_file("spice", "spice")])
    assert "Call to undefined subcircuit " + name in (tmp_path / "lvs" / "lvs.log").read_text()
    assert res.ok, res.reasons


def test_kit_devices_come_from_the_netgen_setup():
    devs = kit_devices()
    assert {"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__nfet_01v8"} <= devs
    assert CELL not in devs


def test_missing_top_is_refused(layout, tmp_path):
    with pytest.raises(LasplitError, match="defines no cell 'nope'"):
        lvs(layout, CELL, schematic(CELL), "nope", tmp_path)
    with pytest.raises(LasplitError, match="netlist missing"):
        lvs(tmp_path / "none.spice", CELL, schematic(CELL), CELL, tmp_path)
