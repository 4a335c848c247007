"""Gate 1: Magic drc(full) and the kit's KLayout deck find no error in the testbeds.

Each registered cell is checked between kit tap cells and in a two-row array beside
kit inv_1 cells; all of them together in a mixed array with their kit counterparts.
A spacing one grid step below a rule must fail in both tools, the same spacing exactly
at the rule must pass. The runs are made two at a time (the KLayout deck on every
testbed in one KLayout process, beside Magic on one testbed after another); a run of
the same script on the same GDS bytes and top is made once in a pytest run
(tests/runcache.py): `lasplit signoff` of the intact cell reads the runs of these
testbeds, whichever test made them first.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from lasplit import cli, tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import testbeds
from lasplit.signoff import access, drc, lvs
from lasplit.util import run_tool

from layout_cases import (CASES, CELLS, built, cases, damaged, each_cell, klayout_drc_each, lvs_cell,
                          lvs_row, magic_drc, pin_access)

pytestmark = pytest.mark.xdist_group("drc")   # one xdist worker, its session fixtures

DAMAGE = cases("drc_spacing.toml")


def _run(benches: dict, root, cache) -> dict:
    """Magic and KLayout on each (path, top) of benches, two runs at a time: the KLayout
    deck on every bench in one KLayout process beside Magic on one bench after another.
    A run made before in this pytest run (the same script, GDS bytes and top: the
    signoff's own testbeds) is read, not run again (layout_cases.magic_drc, klayout_drc_each)."""
    work = {name: root / "run" / name for name in benches}
    with ThreadPoolExecutor(max_workers=2) as pool:
        k = pool.submit(klayout_drc_each, cache, [(p, work[n], t) for n, (p, t) in benches.items()])
        m = {n: pool.submit(magic_drc, cache, p, t, work[n]) for n, (p, t) in benches.items()}
        out = {}
        for (name, _), r in zip(benches.items(), k.result()):
            if isinstance(r, LasplitError):
                raise r
            out[name, "magic"], out[name, "klayout"] = m[name].result(), r
        return out


@pytest.fixture(scope="module")
def benches(tmp_path_factory, run_cache) -> dict:
    """Every testbed of the module, run once: each registered cell between kit taps and in
    its array, each DAMAGE case of it between kit taps, and the mixed array of every cell
    (the KLayout deck on all of them in one KLayout process):
    {(cell or "mixed", bench, tool): result}."""
    root = tmp_path_factory.mktemp("drc")
    made = {}
    for cell in CELLS:
        gds = built(root / cell, cell)["gds"]
        made[cell, "tap"] = testbeds.tap_sandwich(gds, cell, root / cell / "tap.gds")
        made[cell, "array"] = testbeds.array(gds, cell, root / cell / "array.gds", cols=3, rows=2)
        for case in DAMAGE:
            bad = damaged(gds, case["ops"], root / cell / case["name"] / f"{cell}.gds", cell)
            made[cell, case["name"]] = testbeds.tap_sandwich(bad, cell, root / cell / case["name"] / "tap.gds")
    ours = [(c, built(root / c, c)["gds"]) for c in CELLS]
    kits = list(dict.fromkeys(get(c).kit for c in CELLS))
    made["mixed", "mixed"] = testbeds.mixed(ours, kits, root / "mixed.gds")
    got = _run({f"{a}/{b}": v for (a, b), v in made.items()}, root, run_cache)
    return {(*name.split("/"), tool): r for (name, tool), r in got.items()}


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def results(cell, benches) -> dict:
    """The cell's testbeds: {(bench, tool): result}."""
    return {(b, tool): r for (c, b, tool), r in benches.items() if c == cell}


@pytest.fixture(scope="module")
def mixed(benches) -> dict:
    """Every registered cell, both ways round, beside each other and their kit counterparts."""
    return {(b, tool): r for (c, b, tool), r in benches.items() if c == "mixed"}


@pytest.mark.parametrize("bench", ["tap", "array"])
@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_testbed_is_clean(results, bench, tool):
    r = results[bench, tool]
    assert r.count == 0 and r.items == [], r.items


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_mixed_array_is_clean(mixed, tool):
    r = mixed["mixed", tool]
    assert r.count == 0 and r.items == [], r.items


def test_mixed_array_abuts_every_cell_both_ways_beside_kit_cells(tmp_path):
    import gdstk

    ours = [(c, built(tmp_path, c)["gds"]) for c in CELLS]
    kits = list(dict.fromkeys(get(c).kit for c in CELLS))
    path, top = testbeds.mixed(ours, kits, tmp_path / "m.gds")
    refs = {c.name: c for c in gdstk.read_gds(str(path)).cells}[top].references
    names = [r.cell.name for r in refs]
    for c in CELLS:
        assert names.count(c) == 4                           # 2 rows x (as drawn, mirrored)
        assert {(r.x_reflection, round(r.rotation, 3)) for r in refs if r.cell.name == c} == {
            (False, 0), (True, 3.142), (True, 0), (False, 3.142)}
    assert all(names.count(k) == 2 for k in kits) and names.count(tech.TAP_CELL) == 4
    row = names[:len(names) // 2]
    assert row[0] == row[-1] == tech.TAP_CELL and row[1] == kits[0] and row[-2] == kits[-1]
    with pytest.raises(LasplitError, match="rows >= 2"):
        testbeds.mixed(ours, kits, tmp_path / "b.gds", rows=1)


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


@each_cell()
def test_array_places_the_cell_both_ways_between_kit_cells(cell, tmp_path):
    import gdstk

    gds = built(tmp_path, cell)["gds"]
    path, top = testbeds.array(gds, cell, tmp_path / "a.gds", cols=3, rows=2)
    lib = gdstk.read_gds(str(path))
    cells = {c.name: c for c in lib.cells}
    refs = cells[top].references
    names = [r.cell.name for r in refs]
    assert names.count(cell) == 6
    assert names.count(tech.KIT_INV) == 4 and names.count(tech.TAP_CELL) == 4
    ours = [r for r in refs if r.cell.name == cell]
    assert {(r.x_reflection, round(r.rotation, 3)) for r in ours} == {
        (False, 0), (True, 3.142), (True, 0), (False, 3.142)}
    # kit cells are placed from the kit GDS into the testbed, never into our library
    assert [c.name for c in gdstk.read_gds(str(gds)).cells] == [cell]
    with pytest.raises(LasplitError, match="cols >= 3"):
        testbeds.array(gds, cell, tmp_path / "b.gds", cols=2)


@each_cell()
def test_klayout_without_report_is_refused(cell, tmp_path, monkeypatch):
    gds = built(tmp_path, cell)["gds"]
    monkeypatch.setattr(drc.tech, "klayout_drc_deck", lambda: CASES / "drc_noreport.drc")
    with pytest.raises(LasplitError, match="wrote no report"):
        drc.klayout_drc(gds, tmp_path / "k", cell)


def test_klayout_jobs_of_one_process_fail_alone(tmp_path, monkeypatch):
    """klayout_drc_each: a job whose deck raises (a top cell the layout lacks), a missing
    GDS, a job that would write an earlier job's report, a path holding a tab, and KLayout
    ending in a job each refuse their own job (and those after the end) and leave every
    other job its result."""
    cell = CELLS[0]
    gds = built(tmp_path, cell)["gds"]
    monkeypatch.setattr(drc.tech, "klayout_drc_deck", lambda: CASES / "drc_jobs.drc")
    jobs = [(gds, tmp_path / "0", cell), (gds, tmp_path / "1", "scrl_inv_9"),
            (tmp_path / "none.gds", tmp_path / "2", cell), (gds, tmp_path / "0", cell),
            (gds, tmp_path / "4\tx", cell), (gds, tmp_path / "5", cell),
            (gds, tmp_path / "6", "die_here"), (gds, tmp_path / "7", cell)]
    got = drc.klayout_drc_each(jobs)
    assert [type(r).__name__ for r in got] == ["DrcResult", "LasplitError", "LasplitError", "LasplitError",
                                               "LasplitError", "DrcResult", "LasplitError", "LasplitError"], got
    assert got[0].top == got[5].top == cell and got[0].clean and got[5].clean
    assert re.search(r"KLayout DRC of scrl_inv_9 failed on .*: .*scrl_inv_9", str(got[1])), got[1]
    assert "GDS missing" in str(got[2])
    assert "two jobs would write one report" in str(got[3]) and "a tab or line break" in str(got[4])
    assert all(re.search(r"KLayout DRC exited 3 before it finished", str(r)) for r in got[6:]), got[6:]


def test_klayout_job_reports_as_a_run_of_its_own(cell, results, tmp_path):
    """A testbed's report from the fixture's one KLayout process (every testbed, the
    deck's per-operation statistics left off, one thread) holds the items of the deck run
    alone on it (the kit's command line: its statistics, its default threads): li1 one
    step below li.3 between kit taps."""
    gds = built(tmp_path, cell)["gds"]
    case = next(c for c in DAMAGE if c["name"] == "li1_spacing_below_rule")
    bad = damaged(gds, case["ops"], tmp_path / "bad" / f"{cell}.gds", cell)
    tb, top = testbeds.tap_sandwich(bad, cell, tmp_path / "tap.gds")
    report = tmp_path / "alone.lyrdb"
    run_tool(["klayout", "-b", "-r", str(tech.klayout_drc_deck()), "-rd", f"input={tb}",
              "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
              "-rd", f"top_cell={top}"], cwd=tmp_path, log=tmp_path / "alone.log")
    alone = drc._lyrdb(report, top, top=top)
    shared = results[case["name"], "klayout"]
    assert alone.count > 0 and "li.3" in alone.rules()
    assert (shared.top, shared.count, sorted(shared.items)) == (alone.top, alone.count, sorted(alone.items))


def test_klayout_report_of_a_partial_run_is_refused(cell, results, tmp_path):
    """The deck run without its FEOL section checks no device rule and writes a clean report."""
    gds = built(tmp_path, cell)["gds"]
    report = tmp_path / "beol_only.lyrdb"
    run_tool(["klayout", "-b", "-r", str(tech.klayout_drc_deck()), "-rd", f"input={gds}",
              "-rd", f"report={report}", "-rd", "beol=1", "-rd", "offgrid=1"],
             cwd=tmp_path, log=tmp_path / "beol_only.log")
    with pytest.raises(LasplitError, match="no rule of the deck's feol section"):
        drc._lyrdb(report, cell)
    top = results["tap", "klayout"].top
    full = results["tap", "klayout"].log.with_suffix(".lyrdb")
    assert drc._lyrdb(full, top, top=top).clean
    with pytest.raises(LasplitError, match=f"is of cell '{top}', not 'tb_other'"):
        drc._lyrdb(full, "x", top="tb_other")


@each_cell()
def test_magic_keeping_another_style_is_refused(cell, tmp_path, monkeypatch):
    """drc(fast) calls broken cells clean: a script whose drc(full) does not take is refused."""
    gds = built(tmp_path, cell)["gds"]
    tcl = tmp_path / "tcl"
    tcl.mkdir()
    text = (drc.TCL / "drc.tcl").read_text()
    assert text.count("drc style drc(full)\n") == 1
    (tcl / "drc.tcl").write_text(text.replace("drc style drc(full)\n", "drc style drc(nonexist)\n"))
    monkeypatch.setattr(drc, "TCL", tcl)
    with pytest.raises(LasplitError, match=r"style drc\(full\) not set"):
        drc.magic_drc(gds, cell, tmp_path / "m")


@each_cell()
def test_magic_without_count_is_refused(cell, tmp_path, monkeypatch):
    gds = built(tmp_path, cell)["gds"]
    silent = tmp_path / "tcl"
    silent.mkdir()
    (silent / "drc.tcl").write_text((CASES / "drc_silent.tcl").read_text())
    monkeypatch.setattr(drc, "TCL", silent)
    with pytest.raises(LasplitError, match="gave no count"):
        drc.magic_drc(gds, cell, tmp_path / "m")


@each_cell()
def test_missing_gds_is_refused(cell, tmp_path):
    with pytest.raises(LasplitError, match="GDS missing"):
        drc.magic_drc(tmp_path / "none.gds", cell, tmp_path)
    with pytest.raises(LasplitError, match="GDS missing"):
        drc.klayout_drc(tmp_path / "none.gds", tmp_path)


@each_cell()
def test_lone_cell_shows_only_the_missing_taps(cell, tmp_path):
    """Without taps Magic flags nwell.4 and LU.2/LU.3 only: why the testbeds exist."""
    gds = built(tmp_path, cell)["gds"]
    r = drc.magic_drc(gds, cell, tmp_path / "m")
    assert r.count > 0
    assert {rule.split("(")[-1].rstrip(")") for rule in r.rules()} == {"nwell.4", "LU.2", "LU.3"}


@each_cell()
def test_unknown_top_is_refused(cell, tmp_path):
    """Magic's load makes an empty cell of an unknown name: that must not pass as clean."""
    gds = built(tmp_path, cell)["gds"]
    with pytest.raises(LasplitError, match="holds no cell 'scrl_inv_9'"):
        drc.magic_drc(gds, "scrl_inv_9", tmp_path / "m")


# --- the `lasplit signoff` command: every gate once, PASS/FAIL lines, exit 1 on a FAIL ---

GATES = ["template", "drc magic taps", "drc klayout taps", "drc magic array",
         "drc klayout array", "drc magic mixed", "drc klayout mixed", "lvs netgen", "lvs row",
         "lef", "pin access", "xor kit"]


def _signoff(cell, root, build, cache, capsys):
    """`lasplit signoff CELL --out build --lib root/lib` (cli.main, in this process, from
    root): its exit status and {gate: PASS or FAIL}. Its DRC, LVS and pin access runs are
    read where this pytest run made the same ones before (the same bytes: the testbeds of
    the module's fixtures, the intact cell's LVS and LEF in tests/test_lvs.py and
    tests/test_access.py, the LEF each signoff here reads), the others made and kept."""
    capsys.readouterr()
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(root)
        mp.setattr(drc, "magic_drc", lambda gds, top, work: magic_drc(cache, gds, top, work))
        mp.setattr(drc, "klayout_drc_each", lambda jobs: klayout_drc_each(cache, jobs))
        mp.setattr(access, "pin_access", lambda lef, c, work: pin_access(cache, lef, c, work))
        mp.setattr(lvs, "lvs_cell", lambda c, build_dir: lvs_cell(cache, c, build_dir))
        mp.setattr(lvs, "lvs_row", lambda c, build_dir: lvs_row(cache, c, build_dir))
        rc = cli.main(["signoff", cell, "--out", str(build), "--lib", str(root / "lib")])
    out, err = capsys.readouterr()
    verdict = {}
    for line in out.splitlines():
        name, _, rest = line.removeprefix(f"{cell}: ").partition("  ")
        verdict[name.strip()] = rest.split()[0] if rest.split() else ""
    assert list(verdict) == GATES, out + err
    return rc, verdict


@pytest.mark.xdist_group("signoff")
@each_cell()
def test_signoff_passes_the_cell_and_fails_a_damaged_copy(cell, tmp_path, run_cache, capsys):
    """The intact cell passes every gate (exit 0); li1 one grid step too close fails
    DRC in both tools and all three testbeds, and its LEF no longer matches (exit 1)."""
    gds = built(tmp_path, cell)["gds"]
    rc, verdict = _signoff(cell, tmp_path, tmp_path / "build", run_cache, capsys)
    assert rc == 0 and set(verdict.values()) == {"PASS"}, verdict
    case = next(c for c in DAMAGE if c["name"] == "li1_spacing_below_rule")
    damaged(gds, case["ops"], tmp_path / "bad" / cell / f"{cell}.gds", cell)
    rc, verdict = _signoff(cell, tmp_path, tmp_path / "bad", run_cache, capsys)
    fail = {g for g, v in verdict.items() if v == "FAIL"}
    assert rc == 1 and fail == {g for g in GATES if g.startswith("drc")} | {"lef"}, verdict
    assert set(verdict.values()) == {"PASS", "FAIL"}


@pytest.mark.xdist_group("signoff")
def test_signoff_of_every_cell_checks_the_mixed_array_once(tmp_path, run_cache, capsys):
    """`lasplit signoff` of every cell in one command: each cell's gates, its mixed-array
    lines as the first cell's, and the mixed array (one testbed, the same bytes for every
    cell) run once in each tool; each cell's own testbeds run for it."""
    for c in CELLS:
        built(tmp_path, c)
    runs = []
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(tmp_path)
        mp.setattr(drc, "magic_drc", lambda gds, top, work: runs.append(("magic", top))
                   or magic_drc(run_cache, gds, top, work))
        mp.setattr(drc, "klayout_drc_each", lambda jobs: runs.extend(("klayout", t) for _, _, t in jobs)
                   or klayout_drc_each(run_cache, jobs))
        mp.setattr(access, "pin_access", lambda lef, c, work: pin_access(run_cache, lef, c, work))
        mp.setattr(lvs, "lvs_cell", lambda c, build_dir: lvs_cell(run_cache, c, build_dir))
        mp.setattr(lvs, "lvs_row", lambda c, build_dir: lvs_row(run_cache, c, build_dir))
        capsys.readouterr()
        rc = cli.main(["signoff", *CELLS, "--out", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    out = capsys.readouterr().out
    assert rc == 0, out
    for c in CELLS:
        mine = [l.removeprefix(f"{c}: ") for l in out.splitlines() if l.startswith(f"{c}: ")]
        assert [l.partition("  ")[0].strip() for l in mine] == GATES and all(" PASS " in l for l in mine), out
    mixed = [l.split(": ", 1)[1] for l in out.splitlines() if "drc magic mixed" in l or "drc klayout mixed" in l]
    assert len(mixed) == 2 * len(CELLS) and mixed[:2] * len(CELLS) == mixed, mixed
    for tool in ("magic", "klayout"):
        assert runs.count((tool, "tb_mixed")) == 1, runs
        for c in CELLS:
            assert runs.count((tool, f"tb_tap_{c}")) == runs.count((tool, f"tb_array_{c}")) == 1, runs


@pytest.mark.xdist_group("signoff_rails")
@each_cell()
def test_signoff_fails_swapped_rails(cell, tmp_path, run_cache, capsys):
    """VPWR's label on the bottom rail and VGND's on the top one pass DRC, the cell's own
    LVS (its rails connect no device) and XOR: the template, the row LVS and the LEF fail it."""
    gds = built(tmp_path, cell)["gds"]
    case = next(c for c in cases("lvs_rails.toml") if c["name"] == "rails_swapped")
    damaged(gds, case["ops"], tmp_path / "bad" / cell / f"{cell}.gds", cell)
    rc, verdict = _signoff(cell, tmp_path, tmp_path / "bad", run_cache, capsys)
    fail = {g for g, v in verdict.items() if v == "FAIL"}
    assert rc == 1 and fail == {"template", "lvs row", "lef"}, verdict
