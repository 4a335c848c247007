"""Gate 1: Magic drc(full) and the kit's KLayout deck find no error in the testbeds.

The cell is checked between kit tap cells and in a two-row array beside kit
inv_1 cells; a spacing one grid step below a rule must fail in both tools, the
same spacing exactly at the rule must pass. All runs are made once, two at a time.
"""
from __future__ import annotations

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout import testbeds
from lasplit.signoff import drc
from lasplit.util import run_tool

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


def test_klayout_report_of_a_partial_run_is_refused(results, tmp_path):
    """The deck run without its FEOL section checks no device rule and writes a clean report."""
    gds = built(tmp_path)["gds"]
    report = tmp_path / "beol_only.lyrdb"
    run_tool(["klayout", "-b", "-r", str(tech.klayout_drc_deck()), "-rd", f"input={gds}",
              "-rd", f"report={report}", "-rd", "beol=1", "-rd", "offgrid=1"],
             cwd=tmp_path, log=tmp_path / "beol_only.log")
    with pytest.raises(LasplitError, match="no rule of the deck's feol section"):
        drc._lyrdb(report, CELL)
    top = results["tap", "klayout"].top
    full = results["tap", "klayout"].log.with_suffix(".lyrdb")
    assert drc._lyrdb(full, top, top=top).clean
    with pytest.raises(LasplitError, match=f"is of cell '{top}', not 'tb_other'"):
        drc._lyrdb(full, "x", top="tb_other")


def test_magic_keeping_another_style_is_refused(tmp_path, monkeypatch):
    """drc(fast) calls broken cells clean: a script whose drc(full) does not take is refused."""
    gds = built(tmp_path)["gds"]
    tcl = tmp_path / "tcl"
    tcl.mkdir()
    text = (drc.TCL / "drc.tcl").read_text()
    assert text.count("drc style drc(full)\n") == 1
    (tcl / "drc.tcl").write_text(text.replace("drc style drc(full)\n", "drc style drc(nonexist)\n"))
    monkeypatch.setattr(drc, "TCL", tcl)
    with pytest.raises(LasplitError, match=r"style drc\(full\) not set"):
        drc.magic_drc(gds, CELL, tmp_path / "m")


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


# --- the `lasplit signoff` command: every gate once, PASS/FAIL lines, exit 1 on a FAIL ---

GATES = ["template", "drc magic taps", "drc klayout taps", "drc magic array",
         "drc klayout array", "lvs netgen", "lvs row", "lef", "xor kit"]


def _signoff(root, build):
    proc = subprocess.run([sys.executable, "-m", "lasplit", "signoff", CELL, "--out", str(build),
                           "--lib", str(root / "lib")], capture_output=True, text=True, cwd=root)
    verdict = {}
    for line in proc.stdout.splitlines():
        name, _, rest = line.removeprefix(f"{CELL}: ").partition("  ")
        verdict[name.strip()] = rest.split()[0] if rest.split() else ""
    assert list(verdict) == GATES, proc.stdout + proc.stderr
    return proc.returncode, verdict


@pytest.mark.xdist_group("signoff")
def test_signoff_passes_the_cell_and_fails_a_damaged_copy(tmp_path):
    """The intact cell passes every gate (exit 0); li1 one grid step too close fails
    DRC in both tools and both testbeds, and its LEF no longer matches (exit 1)."""
    gds = built(tmp_path)["gds"]
    rc, verdict = _signoff(tmp_path, tmp_path / "build")
    assert rc == 0 and set(verdict.values()) == {"PASS"}, verdict
    case = next(c for c in DAMAGE if c["name"] == "li1_spacing_below_rule")
    damaged(gds, case["ops"], tmp_path / "bad" / CELL / f"{CELL}.gds")
    rc, verdict = _signoff(tmp_path, tmp_path / "bad")
    fail = {g for g, v in verdict.items() if v == "FAIL"}
    assert rc == 1 and fail == {g for g in GATES if g.startswith("drc")} | {"lef"}, verdict
    assert set(verdict.values()) == {"PASS", "FAIL"}


@pytest.mark.xdist_group("signoff_rails")
def test_signoff_fails_swapped_rails(tmp_path):
    """VPWR's label on the bottom rail and VGND's on the top one pass DRC, the cell's own
    LVS (its rails connect no device) and XOR: the template, the row LVS and the LEF fail it."""
    gds = built(tmp_path)["gds"]
    case = next(c for c in cases("lvs_rails.toml") if c["name"] == "rails_swapped")
    damaged(gds, case["ops"], tmp_path / "bad" / CELL / f"{CELL}.gds")
    rc, verdict = _signoff(tmp_path, tmp_path / "bad")
    fail = {g for g, v in verdict.items() if v == "FAIL"}
    assert rc == 1 and fail == {"template", "lvs row", "lef"}, verdict
