"""Bad input: one clear line naming the problem, a non-zero exit, and nothing lost; the
cell list the Makefile and CI read; commands that explain themselves (every option's help
with its default and unit, progress on stderr, a missed figure in words and exit 1, --kit
on either side of the subcommand, the Makefile's JOBS and its sim lines). No simulation:
`lasplit sim` and `lasplit lib` run with their ngspice work replaced."""
import argparse
import hashlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import simcases as sc
from conftest import REPO, run_lasplit
from lasplit import cli
from lasplit.cells import get, names
from lasplit.progress import Progress, duration
from lasplit.sim import bench, sequence
from lasplit.spec import parse_ramps, spec

pytestmark = pytest.mark.xdist_group("cli")   # one xdist worker, its session fixtures


def one_line_error(proc, *words):
    assert proc.returncode == 2, proc.stderr
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("lasplit: error:"), proc.stderr
    for w in words:
        assert w in lines[0], lines[0]
    assert "Traceback" not in proc.stderr


def test_cells_is_the_registry():
    """`lasplit cells`: the registered cells, one a line, in the registry's order (the
    Makefile's CELLS)."""
    proc = run_lasplit("cells")
    assert proc.returncode == 0 and proc.stderr == "", proc.stderr
    assert proc.stdout.splitlines() == names() == sc.CELLS


def test_unknown_cell():
    proc = run_lasplit("build", "scrl_nope_1")
    one_line_error(proc, "unknown cell", "scrl_nope_1", *names())   # the known ones named


def test_unknown_cell_sim():
    one_line_error(run_lasplit("sim", "inv_9"), "unknown cell", "inv_9")
    one_line_error(run_lasplit("lib", "--cells", "scrl_inv_1", "inv_9"), "unknown cell", "inv_9")


@sc.each_cell(cells=sc.CELLS)
def test_unknown_corner(cell):
    one_line_error(run_lasplit("sim", cell, "--corner", "xx"), "unknown corner", "xx")
    one_line_error(run_lasplit("lib", "--corner", "fs", "--cells", cell), "unknown corner", "fs")


@sc.each_cell(cells=sc.CELLS)
@pytest.mark.parametrize("ramps", ["2n,,20n", "fast", "-2n", "2n;20n"])
def test_malformed_ramps(ramps, cell):
    one_line_error(run_lasplit("sim", cell, f"--ramps={ramps}"), "malformed ramp list")


def test_nokit():
    one_line_error(run_lasplit("--kit", "nokit", "build", "scrl_inv_1"), "unknown kit", "nokit")
    one_line_error(run_lasplit("build", "scrl_inv_1", env={"PDK": "nokit"}), "unknown kit", "nokit")


def test_unknown_grid(tmp_path):
    one_line_error(run_lasplit("build", "scrl_inv_1", "--grid", "hs", "--out", tmp_path), "unknown grid", "hs")


def test_missing_waveform(tmp_path):
    one_line_error(run_lasplit("rules", tmp_path / "none.raw"), "none.raw")


def test_corrupt_waveform(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n\x00\x01")
    one_line_error(run_lasplit("rules", bad), "bad.raw")


@sc.each_cell(cells=sc.CELLS)
def test_missing_tool(tmp_path, cell):
    """With no ngspice on PATH, sim says so by name; without Magic, signoff."""
    one_line_error(run_lasplit("sim", cell, "--netlist", "schematic", "--out", tmp_path,
                               "--build", tmp_path / "b", env={"PATH": str(tmp_path)}),
                   "missing tool", "ngspice")
    one_line_error(run_lasplit("signoff", cell, "--out", tmp_path / "b",
                               env={"PATH": str(tmp_path)}), "missing tool")


def _digest(folder: Path):
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(folder.iterdir())}


def test_failed_lib_run_keeps_good_view(tmp_path):
    """A Liberty run that fails leaves the good file as it was, and no temp file."""
    views = tmp_path / "lib"
    views.mkdir()
    (views / "lasplit_tt.lib").write_text((REPO / "lib" / "lasplit_tt.lib").read_text())
    before = _digest(views)
    proc = run_lasplit("lib", "--corner", "tt", "--out", views, "--build", tmp_path / "b",
                       env={"PATH": str(tmp_path / "nothing")})
    one_line_error(proc, "missing tool")
    assert _digest(views) == before


def test_failed_build_keeps_good_lef(tmp_path):
    views = tmp_path / "lib"
    views.mkdir()
    (views / "scrl_inv_1.lef").write_text((REPO / "lib" / "scrl_inv_1.lef").read_text())
    before = _digest(views)
    one_line_error(run_lasplit("build", "scrl_inv_1", "nope_cell", "--lib", views,
                               "--out", tmp_path / "b"), "unknown cell")
    assert _digest(views) == before



def test_write_fails_midway_keeps_good_view(tmp_path):
    """A write that breaks part-way (here: text the encoder refuses after 10 kB) leaves
    the old view whole and no temporary file behind."""
    from lasplit.util import write_atomic
    view = tmp_path / "lasplit_tt.lib"
    view.write_text("library (good) {}\n")
    before = _digest(tmp_path)
    with pytest.raises(UnicodeEncodeError):
        write_atomic(view, "x" * 10000 + "\ud800" + "y" * 10)
    assert _digest(tmp_path) == before


@pytest.mark.parametrize("rows,code", [(0, 0), (1, 1)])
def test_release_refuses_while_unmet_holds_a_row(tmp_path, rows, code):
    import subprocess
    import sys
    head = (REPO / "UNMET.md").read_text().split("|---|")[0] + "|---|---|---|---|\n"
    body = "| a figure | 1 | 0.5 | here |\n" * rows
    (tmp_path / "UNMET.md").write_text(head + body)
    proc = subprocess.run([sys.executable, str(REPO / "scripts" / "unmet.py"), "--refuse",
                           str(tmp_path / "UNMET.md")], text=True, capture_output=True)
    assert proc.returncode == code, proc.stdout
    assert f"{rows} figure(s) not yet met" in proc.stdout


# Commands that explain themselves -------------------------------------------------------

UNITS = {("sim", "--load"): "fF", ("sim", "--ramps"): "ns", ("lib", "--jobs"): "cores",
         ("energy", "--ramp"): "ns", ("energy", "--spef"): "fF"}


def undocumented(parser: argparse.ArgumentParser, path=("lasplit",)) -> list[str]:
    """Every argument of `parser` and its subcommands without help, every option
    taking a value without its default in the help, every unit of UNITS missing."""
    out = []
    fmt = parser._get_formatter()
    for a in parser._actions:
        if isinstance(a, argparse._HelpAction):
            continue
        if isinstance(a, argparse._SubParsersAction):
            for name, sub in a.choices.items():
                out += undocumented(sub, (*path, name))
            continue
        name = a.option_strings[-1] if a.option_strings else a.dest
        text = fmt._expand_help(a) if a.help else ""
        if not text.strip():
            out.append(f"{' '.join(path)} {name}: no help")
        elif a.option_strings and a.nargs != 0 and "(default" not in text:
            out.append(f"{' '.join(path)} {name}: no default in '{text}'")
        unit = UNITS.get((path[-1], name))
        if unit and unit not in text:
            out.append(f"{' '.join(path)} {name}: no unit {unit}")
    return out


def test_every_option_says_its_help_default_and_unit():
    assert undocumented(cli._parser()) == []
    seen = {(sp, a.option_strings[-1]) for sp, a in _subactions(cli._parser()) if a.option_strings}
    assert set(UNITS) <= seen
    # every subcommand takes --kit, like the command before it
    assert {sp for sp, a in _subactions(cli._parser()) if "--kit" in a.option_strings} == \
        {"cells", "build", "signoff", "sim", "rules", "lib", "datasheet", "energy"}


def _subactions(parser):
    for a in parser._actions:
        if isinstance(a, argparse._SubParsersAction):
            for name, sub in a.choices.items():
                yield from ((name, b) for b in sub._actions)


@pytest.mark.parametrize("kind,flagged", [
    ("help and default", False), ("no help", True), ("help, no default", True),
    ("flag without default", False), ("load without unit", True)])
def test_the_help_walk_finds_what_is_missing(kind, flagged):
    """The walk above: an option just past (no help, no default, no unit) is named; one
    just inside passes."""
    p = argparse.ArgumentParser(prog="x")
    sub = p.add_subparsers().add_parser("sim")
    sub.add_argument("cell", help="a cell")
    if kind == "help and default":
        sub.add_argument("--out", default="waves", help="folder (default: %(default)s)")
    elif kind == "no help":
        sub.add_argument("--out", default="waves")
    elif kind == "help, no default":
        sub.add_argument("--out", default="waves", help="folder")
    elif kind == "flag without default":
        sub.add_argument("--dry", action="store_true", help="say what would run")
    else:
        sub.add_argument("--load", default=10, help="load (default: %(default)s)")
    assert bool(undocumented(p, ("x",))) == flagged, undocumented(p, ("x",))


def test_subcommand_help_shows_defaults_and_exit_status():
    proc = run_lasplit("sim", "--help")
    assert proc.returncode == 0 and proc.stderr == ""
    text = " ".join(proc.stdout.split())
    for words in ("(default: tt)", "(default: 2n,20n,200n)", "(default: 10 fF)",
                  "1 a ramp misses its levels or the fit is NOT MET", "2 bad input"):
        assert words in text, words


def test_the_venv_command_runs():
    """`make setup` leaves the console script beside the venv's python (pyproject's
    lasplit = lasplit.cli:main): what the README tells a user to run."""
    exe = Path(sys.executable).parent / "lasplit"
    proc = subprocess.run([str(exe), "--help"], text=True, capture_output=True)
    assert proc.returncode == 0 and "usage: lasplit" in proc.stdout, proc.stderr


# --kit before or after the subcommand; values that start with '-' ---------------------

@pytest.mark.parametrize("argv,code", [
    (["cells", "--kit", "sky130A"], 0),                    # after the subcommand, known
    (["--kit", "sky130A", "cells"], 0),                    # before, known
    (["--kit", "nokit", "cells", "--kit", "sky130A"], 0),  # the value after wins
    (["--kit", "sky130A", "cells", "--kit", "nokit"], 2),
    (["cells", "--kit", "nokit"], 2),
    (["build", "scrl_inv_1", "--kit", "nokit"], 2),
])
def test_kit_after_the_subcommand(argv, code):
    proc = run_lasplit(*argv)
    if code:
        one_line_error(proc, "unknown kit", "nokit", "sky130A")   # the known kit named
    else:
        assert proc.returncode == 0 and proc.stdout.splitlines() == names(), proc.stderr


@sc.each_cell(cells=sc.CELLS)
@pytest.mark.parametrize("form", ["apart", "joined"])
def test_negative_ramp_reaches_our_parser(cell, form):
    """--ramps -5n (apart, where argparse took -5n for an option) and --ramps=-5n: both
    our own words; --ramps 5n just inside is taken."""
    args = ["--ramps", "-5n"] if form == "apart" else ["--ramps=-5n"]
    one_line_error(run_lasplit("sim", cell, *args), "-5n", "positive time")
    ok = cli._parser().parse_args(["sim", cell] + (["--ramps", "5n"] if form == "apart" else ["--ramps=5n"]))
    assert parse_ramps(ok.ramps) == [5.0]


@pytest.mark.parametrize("load,words", [("-3", "--load -3"), ("0", "--load 0"),
                                        ("3pF", "is not a capacitance")])
def test_load_must_be_a_positive_capacitance(load, words):
    one_line_error(run_lasplit("sim", "scrl_inv_1", "--load", load), words, "fF")


@pytest.mark.parametrize("load,ff", [("10", 10.0), ("0.5", 0.5), ("3f", 3.0), ("3fF", 3.0)])
def test_load_just_inside(load, ff):
    assert cli._parser().parse_args(["sim", "scrl_inv_1", "--load", load]).load == ff


def test_lib_cells_empty_is_refused():
    one_line_error(run_lasplit("lib", "--cells"), "--cells needs at least one cell", "lasplit cells")
    one_line_error(run_lasplit("lib", "--cells", "--corner", "tt"), "--cells needs at least one cell")


# Progress (lasplit.progress) -----------------------------------------------------------

class Clock:
    def __init__(self):
        self.t = 100.0

    def __call__(self):
        return self.t


class Tty(io.StringIO):
    def isatty(self):
        return True


def test_duration_words():
    assert [duration(s) for s in (0, 5.9, 59, 60, 80, 242, 3599, 3600, 3900)] == \
        ["0s", "5s", "59s", "1m00s", "1m20s", "4m02s", "59m59s", "1h00m", "1h05m"]


def test_progress_lines_off_a_terminal():
    clock, out = Clock(), io.StringIO()
    with Progress("lib tt,ss,ff", total=24, clock=clock, stream=out) as p:
        for k in range(24):
            clock.t += 10 if k < 8 else 10.125
            p.step("scrl_inv_1 tt setup_A_r" if k == 7 else f"piece {k + 1}")
    lines = out.getvalue().splitlines()
    assert lines[0] == "lib tt,ss,ff: 24 steps"
    assert lines[1] == "lib tt,ss,ff: 1/24 piece 1, 10s, about 3m50s left"
    assert lines[8] == "lib tt,ss,ff: 8/24 scrl_inv_1 tt setup_A_r, 1m20s, about 2m40s left"
    assert lines[24] == "lib tt,ss,ff: 24/24 piece 24, 4m02s, about 0s left"
    assert lines[25] == "lib tt,ss,ff: 24/24 done in 4m02s"
    assert len(lines) == 26 and "\r" not in out.getvalue()


def test_progress_rewrites_one_line_on_a_terminal():
    clock, out = Clock(), Tty()
    with Progress("lib tt", total=3, unit="ngspice run", clock=clock, stream=out) as p:
        clock.t += 30
        p.step("scrl_inv_1 tt setup_A_r")
        clock.t += 30
        p.step("scrl_inv_1 tt cycle")
        p.write("a result", to=out)
        clock.t += 30
        p.step("x")
    first = "lib tt: 1/3 scrl_inv_1 tt setup_A_r, 30s, about 1m00s left"
    second = "lib tt: 2/3 scrl_inv_1 tt cycle, 1m00s, about 30s left"
    third = "lib tt: 3/3 x, 1m30s, about 0s left"
    last = "lib tt: 3/3 done in 1m30s"
    assert out.getvalue() == (
        "\rlib tt: 3 ngspice runs\n"
        f"\r{first}"
        f"\r{second}" + " " * (len(first) - len(second))
        + "\r" + " " * len(second) + "\r" + "a result\n" + second      # cleared, drawn again
        + f"\r{third}" + " " * (len(second) - len(third))
        + f"\r{last}" + " " * (len(third) - len(last)) + "\n")


def test_progress_without_a_total_and_when_stopped():
    clock, out = Clock(), io.StringIO()
    with pytest.raises(RuntimeError):
        with Progress("block", clock=clock, stream=out) as p:
            clock.t += 65
            p.step("floorplan")
            raise RuntimeError("flow failed")
    assert out.getvalue().splitlines() == ["block: started", "block: step 1 floorplan, 1m05s",
                                           "block: stopped at 1 after 1m05s"]


def test_lazy_progress_says_nothing_until_it_starts():
    """A lazy run that fails before its work begins leaves only its error line; started,
    its clock runs from start() (the extraction before the pool is not in the estimate)."""
    clock, out = Clock(), io.StringIO()
    with pytest.raises(RuntimeError):
        with Progress("lib tt", total=3, lazy=True, clock=clock, stream=out):
            raise RuntimeError("missing tool")
    assert out.getvalue() == ""
    with Progress("lib tt", total=2, lazy=True, clock=clock, stream=out) as p:
        clock.t += 50                       # the extraction
        p.start()
        p.start()                           # once
        clock.t += 10
        p.step("a")
        clock.t += 10
        p.step("b")
        p.step("late")
    assert out.getvalue().splitlines() == [
        "lib tt: 2 steps", "lib tt: 1/2 a, 10s, about 10s left", "lib tt: 2/2 b, 20s, about 0s left",
        "lib tt: 3/2 late, 20s, about 0s left", "lib tt: 3/2 done in 20s"]
    p.step("after the end")                  # ignored
    assert out.getvalue().splitlines()[-1] == "lib tt: 3/2 done in 20s"


# `lasplit lib`: a progress line as each piece finishes ---------------------------------

@sc.each_cell(cells=sc.CELLS)
def test_lib_reports_each_piece(cell, tmp_path, monkeypatch, capsys):
    """cli hands write_corners an executor that steps the progress as each job ends:
    one line a piece, labelled CELL CORNER PIECE, on stderr; stdout as before."""
    from concurrent.futures import ThreadPoolExecutor
    from contextlib import contextmanager
    from types import SimpleNamespace

    from lasplit.sim import characterize, pool
    from lasplit.views import liberty

    @contextmanager
    def threads(jobs, scheduler):
        with ThreadPoolExecutor(jobs) as ex:
            yield ex

    def fake_write_corners(corners, cells, out, build, ex):
        assert isinstance(ex, pool.Reporting)
        ps = [SimpleNamespace(cell=c, corner=k, name=n)
              for k in corners for c in cells for n in get(c).module("characterize").piece_names(c)]
        pool.run(str, ps, ex)
        return [], []

    monkeypatch.setattr(pool, "executor", threads)
    monkeypatch.setattr(liberty, "write_corners", fake_write_corners)
    assert cli.main(["lib", "--corner", "tt,ss", "--cells", cell, "--jobs", "1",
                     "--out", str(tmp_path), "--build", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    pieces = [(k, p) for k in ("tt", "ss") for p in get(cell).module("characterize").piece_names(cell)]
    n = len(pieces)
    lines = err.splitlines()
    assert lines[0] == f"lib tt,ss: {n} ngspice runs" and out == ""
    assert [re.sub(r", \d+s, about \d+s left$", "", s) for s in lines[1:-1]] == \
        [f"lib tt,ss: {k + 1}/{n} {cell} {c} {p}" for k, (c, p) in enumerate(pieces)]
    assert re.fullmatch(rf"lib tt,ss: {n}/{n} done in \d+s", lines[-1])


# `lasplit sim`: misses in words, the exit status -----------------------------------------

def fake_results(cell, misses=(), fit=None, ramps=(2.0, 20.0, 200.0)) -> dict:
    """bench.simulate's results as `lasplit sim` reads them: misses, ramps (ns) whose Y
    missed its levels (at 4 boundaries each); fit None (fewer than 4 ramps) or
    within True/False."""
    items = [list(it) for it in sequence.data(get(cell))] * 3
    rows = [{"ramp_ns": t, "e_item_fj": 5.0 / t, "inv_e_item_fj": 19.5, "ratio": 19.5 * t / 5,
             "levels_ok": t not in misses, "n_level_errors": 4 if t in misses else 0,
             "level_errors": [{"boundary": 9, "want": "N", "v": 1.0494, "read": "?"}] * 4
             if t in misses else []}
            for t in ramps]
    res = {"netlist": f"build/{cell}/extract/{cell}.spice", "bits": items, "ramps": rows,
           "fit": None}
    if fit is not None:
        res["fit"] = {"a": 5.0, "n": -0.891 if fit else -0.70, "b": 0.02, "c": 5e-5,
                      "residual": 0.005, "within": fit}
    return res


@pytest.mark.parametrize("misses,fit,code", [
    ((), None, 0), ((), True, 0),                 # just inside: every level held, fit met
    ((2.0,), None, 1), ((2.0,), True, 1),         # one ramp misses
    ((), False, 1),                               # the fit NOT MET
    ((2.0, 200.0), False, 1)])
def test_sim_verdict(misses, fit, code):
    ramps = (2.0, 5.0, 20.0, 200.0) if fit is not None else (2.0, 20.0, 200.0)
    status, missed = cli.sim_verdict(fake_results("scrl_inv_1", misses, fit, ramps))
    assert status == code
    want = [f"{t:g} ns: Y misses its levels at 4 read boundaries (spec [levels]), the first "
            "at t = 9T: 1.05 V, want neutral" for t in misses]
    if fit is False:
        want.append("fit: n = -0.700 is NOT MET (target -1 +- 0.15, spec [energy])")
    assert missed == want


@pytest.mark.parametrize("f_mv,r_mv,code", [
    (99.9, 5.0, 0),          # just inside the spec's event_v (100 mV), both gates
    (100.1, 5.0, 1),         # F just past, R inside
    (5.0, 100.1, 1),         # R just past, F inside
])
def test_sim_verdict_counts_a_latch_turn_on(f_mv, r_mv, code):
    """A latch's row carries the voltage across each gate at its turn-on (latch_bench):
    one gate past the spec's event_v makes the run a miss, in words, though Y holds."""
    ev = spec()["rules"]["event_v"]
    res = fake_results("scrl_inv_1", ramps=(20.0,))      # a row, then a latch's turn-on terms
    res["event_v"] = ev
    row = res["ramps"][0]
    row["turn_on_max_v"] = {"F": f_mv * 1e-3, "R": r_mv * 1e-3}
    row["turn_on_ok"] = max(f_mv, r_mv) * 1e-3 <= ev
    status, missed = cli.sim_verdict(res)
    assert status == code
    assert missed == ([] if not code else [
        f"20 ns: a gate turns on across {max(f_mv, r_mv):.3g} mV, more than the spec's "
        f"event_v {ev * 1e3:g} mV"])


def test_level_words():
    assert cli.level_words({"levels_ok": True, "n_level_errors": 0}) == "ok"
    assert cli.level_words({"levels_ok": False, "n_level_errors": 1}, 36) == \
        "Y misses its levels at 1 of 36 read boundary (spec [levels])"
    assert cli.level_words({"levels_ok": False, "n_level_errors": 4}, 36) == \
        "Y misses its levels at 4 of 36 read boundaries (spec [levels])"
    first = {"boundary": 1, "want": "N", "v": 0.7519, "read": "?"}
    assert cli.level_words({"levels_ok": False, "n_level_errors": 1, "level_errors": [first]}, 24) \
        == ("Y misses its levels at 1 of 24 read boundary (spec [levels]), the first at t = 1T: "
            "0.752 V, want neutral")
    lv = spec()["levels"]
    assert cli.levels_legend().startswith("levels: Y read at the end of each flat top")
    assert f"{1 - lv['full_swing_min']:.0%} of vdd of its rail" in cli.levels_legend()
    assert f"within {lv['neutral_band']:.0%} of vdd of vdd/2" in cli.levels_legend()


@sc.each_cell()
@pytest.mark.parametrize("misses,code", [((), 0), ((2.0,), 1)])
def test_sim_prints_words_and_exits_by_them(cell, misses, code, tmp_path, monkeypatch, capsys):
    """`lasplit sim` of an SCRL gate (its simulation replaced): the header before the run,
    each row's levels in words with the legend under the table, exit 1 on a miss, 0
    without. The latch's table is its bench's (tests/test_latch.py runs the command)."""
    header = []

    def fake_simulate(c, corner, ramps, out, **kw):
        header.append(capsys.readouterr().out)       # printed (and flushed) before the run
        return fake_results(c, misses, ramps=tuple(ramps))

    monkeypatch.setattr(bench, "simulate", fake_simulate)
    rc = cli.main(["sim", cell, "--corner", "tt", "--ramps", "2n,20n,200n", "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc == code and err == ""
    assert header == [f"{cell} at tt, 10 fF: running 3 ramps (2, 20, 200 ns) in one ngspice session\n"]
    read = len(sequence.read_boundaries(3 * len(sequence.data(get(cell)))))
    lines = out.splitlines()
    rows = {float(ln.split()[0]): ln for ln in lines if re.match(r"\s+\d", ln)}
    assert set(rows) == {2.0, 20.0, 200.0}
    assert rows[20.0].endswith("  ok") and rows[200.0].endswith("  ok")
    want2 = (f"Y misses its levels at 4 of {read} read boundaries (spec [levels]), the first at "
             "t = 9T: 1.05 V, want neutral") if misses else "ok"
    assert rows[2.0].endswith("  " + want2)
    assert cli.levels_legend() in lines and "FAIL" not in out
    last = lines[-1]
    if code:
        assert last == ("missed (1, exit status 1): tt 2 ns: Y misses its levels at 4 read "
                        "boundaries (spec [levels]), the first at t = 9T: 1.05 V, want neutral")
    else:
        assert last.startswith("waves: ")


def test_sim_over_corners_shows_progress(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", lambda c, k, r, o, **kw: fake_results(c, ramps=tuple(r)))
    assert cli.main(["sim", "scrl_inv_1", "--corner", "tt,ss,ff", "--ramps", "20n",
                     "--out", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert [re.sub(r", \d+s(, about \d+s left)?$", "", ln) for ln in err.splitlines()] == [
        "sim scrl_inv_1 tt,ss,ff: 3 corners", "sim scrl_inv_1 tt,ss,ff: 1/3 tt",
        "sim scrl_inv_1 tt,ss,ff: 2/3 ss", "sim scrl_inv_1 tt,ss,ff: 3/3 ff",
        "sim scrl_inv_1 tt,ss,ff: 3/3 done in 0s"]
    assert [ln for ln in out.splitlines() if "running" in ln] == [
        f"scrl_inv_1 at {k}, 10 fF: running 1 ramp (20 ns) in one ngspice session"
        for k in ("tt", "ss", "ff")]


# The Makefile: JOBS governs every pool; make sim passes a miss, stops on bad input --------

def _make(*args, env=None):
    """make in the repo with the venv taken as set up (-o: its stamp is not remade)."""
    return subprocess.run(["make", "--no-print-directory", "-o", ".venv/.stamp", *args],
                          cwd=REPO, text=True, capture_output=True,
                          env={**os.environ, **(env or {})})


@pytest.mark.parametrize("how", ["variable", "environment"])
def test_make_jobs_governs_pytest_and_lib(how):
    args, env = (["JOBS=2"], None) if how == "variable" else ([], {"JOBS": "2"})
    proc = _make("-n", "test", "corners", *args, env=env)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert any(re.search(r"LASPLIT_TEST_JOBS=2 \S+ -m pytest -n 2 ", ln) for ln in lines), proc.stdout
    lib = [ln for ln in lines if " lib " in ln]
    assert len(lib) == 1 and "--jobs 2 " in lib[0], lib


def test_make_jobs_defaults_to_every_core():
    nproc = subprocess.run(["nproc"], text=True, capture_output=True).stdout.strip()
    env = {k: v for k, v in os.environ.items() if k != "JOBS"}
    proc = subprocess.run(["make", "--no-print-directory", "-o", ".venv/.stamp", "-n", "test",
                           "corners"], cwd=REPO, text=True, capture_output=True, env=env)
    assert f"-m pytest -n {nproc} " in proc.stdout and f"--jobs {nproc} " in proc.stdout, proc.stdout


def test_make_setup_says_where_the_command_is():
    proc = _make("setup")
    assert proc.returncode == 0
    assert proc.stdout.strip().splitlines()[-1] == \
        "lasplit is .venv/bin/lasplit: run `. .venv/bin/activate` (or use .venv/bin/lasplit)"


@pytest.mark.parametrize("rc,stops", [(0, False), (1, False), (2, True), (139, True)])
def test_make_sim_passes_a_missed_figure_and_stops_on_bad_input(rc, stops, tmp_path):
    """Every `lasplit sim` of make sim, run by a stand-in that exits rc: 1 (a figure
    missed) lets make go on through every line, 2 (bad input) or a crash stops it."""
    log = tmp_path / "calls"
    fake = REPO / "tests" / "cases" / "cli_fake_lasplit.sh"
    proc = _make("sim", f"LASPLIT=bash {fake}",
                 env={"FAKE_LOG": str(log), "FAKE_RC": str(rc), "FAKE_PYTHON": sys.executable})
    calls = [ln for ln in log.read_text().splitlines() if ln.startswith("sim ")]
    if stops:
        assert proc.returncode != 0 and len(calls) == 1, proc.stdout
    else:
        assert proc.returncode == 0, proc.stderr
        assert len(calls) == 2 * len(names())
