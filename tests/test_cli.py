"""Bad input: one clear line naming the problem, a non-zero exit, and nothing lost; the
cell list the Makefile and CI read."""
import hashlib
from pathlib import Path

import pytest

import simcases as sc
from conftest import REPO, run_lasplit
from lasplit.cells import names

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


@sc.each_cell()
def test_unknown_corner(cell):
    one_line_error(run_lasplit("sim", cell, "--corner", "xx"), "unknown corner", "xx")
    one_line_error(run_lasplit("lib", "--corner", "fs", "--cells", cell), "unknown corner", "fs")


@sc.each_cell()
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


@sc.each_cell()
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
