"""Gate 1: Magic drc(full) and the kit's KLayout deck find no error in the testbeds.

The cell is checked between kit tap cells and in a two-row array beside kit
inv_1 cells; a spacing one grid step below a rule must fail in both tools, the
same spacing exactly at the rule must pass. All runs are made once, two at a time.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from lasplit.errors import LasplitError
from lasplit.layout import testbeds
from lasplit.signoff import drc

from layout_cases import CASES, CELL, built, cases, damaged

pytestmark = pytest.mark.xdist_group("drc")   # one xdist worker, its session fixtures

DAMAGE = cases("drc_spacing.toml")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    root = tmp_path_factory.mktemp("drc")
    gds = built(root)["gds"]
    benches = {"tap": testbeds.tap_sandwich(gds, CELL, root / "tap.gds"),
               "array": testbeds.array(gds, CELL, root / "array.gds", cols=3, rows=2)}
    for case in DAMAGE:
        bad = damaged(gds, case["ops"], root / case["name"] / f"{CELL}.gds")
        benches[case["name"]] = testbeds.tap_sandwich(bad, CELL, root / case["name"] / "tap.gds")
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, (path, top) in benches.items():
            work = root / "run" / name
            jobs[name, "magic"] = pool.submit(drc.magic_drc, path, top, work)
            jobs[name, "klayout"] = pool.submit(drc.klayout_drc, path, work, top)
        return {k: f.result() for k, f in jobs.items()}


@pytest.mark.parametrize("bench", ["tap", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_testbed_is_clean(results, bench, tool):
    r = results[bench, tool]
    assert r.count == 0 and r.items == [], r.items


@pytest.mark.parametrize("case", DAMAGE, ids=lambda c: c["name"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_spacing_one_step_below_rule_fails(results, case, tool):
    r = results[case["name"], tool]
    want = case[tool]
    if want:
        assert r.count > 0
        assert any(want in rule for rule in r.rules()), r.items
    else:
        assert r.count == 0, r.items


def test_array_places_the_cell_both_ways_between_kit_cells(tmp_path):
    import gdstk
    from lasplit import tech

    gds = built(tmp_path)["gds"]
    path, top = testbeds.array(gds, CELL, tmp_path / "a.gds", cols=3, rows=2)
    lib = gdstk.read_gds(str(path))
    cells = {c.name: c for c in lib.cells}
    refs = cells[top].references
    names = [r.cell.name for r in refs]
    assert names.count(CELL) == 6
    assert names.count(tech.KIT_INV) == 4 and names.count(tech.TAP_CELL) == 4
    ours = [r for r in refs if r.cell.name == CELL]
    assert {(r.x_reflection, round(r.rotation, 3)) for r in ours} == {
        (False, 0), (True, 3.142), (True, 0), (False, 3.142)}
    # kit cells are placed from the kit GDS into the testbed, never into our library
    assert [c.name for c in gdstk.read_gds(str(gds)).cells] == [CELL]
    with pytest.raises(LasplitError, match="cols >= 3"):
        testbeds.array(gds, CELL, tmp_path / "b.gds", cols=2)


def test_klayout_without_report_is_refused(tmp_path, monkeypatch):
    gds = built(tmp_path)["gds"]
    monkeypatch.setattr(drc.tech, "klayout_drc_deck", lambda: CASES / "drc_noreport.drc")
    with pytest.raises(LasplitError, match="wrote no report"):
        drc.klayout_drc(gds, tmp_path / "k", CELL)


def test_magic_without_count_is_refused(tmp_path, monkeypatch):
    gds = built(tmp_path)["gds"]
    silent = tmp_path / "tcl"
    silent.mkdir()
    (silent / "drc.tcl").write_text((CASES / "drc_silent.tcl").read_text())
    monkeypatch.setattr(drc, "TCL", silent)
    with pytest.raises(LasplitError, match="gave no count"):
        drc.magic_drc(gds, CELL, tmp_path / "m")


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(LasplitError, match="GDS missing"):
        drc.magic_drc(tmp_path / "none.gds", CELL, tmp_path)
    with pytest.raises(LasplitError, match="GDS missing"):
        drc.klayout_drc(tmp_path / "none.gds", tmp_path)


def test_lone_cell_shows_only_the_missing_taps(tmp_path):
    """Without taps Magic flags nwell.4 and LU.2/LU.3 only: why the testbeds exist."""
    gds = built(tmp_path)["gds"]
    r = drc.magic_drc(gds, CELL, tmp_path / "m")
    assert r.count > 0
    assert {rule.split("(")[-1].rstrip(")") for rule in r.rules()} == {"nwell.4", "LU.2", "LU.3"}


def test_unknown_top_is_refused(tmp_path):
    """Magic's load makes an empty cell of an unknown name: that must not pass as clean."""
    gds = built(tmp_path)["gds"]
    with pytest.raises(LasplitError, match="holds no cell 'scrl_inv_9'"):
        drc.magic_drc(gds, "scrl_inv_9", tmp_path / "m")
