"""The layout generator on every registered cell: grid, hd template contract, build outputs, CLI."""
from __future__ import annotations

import subprocess
import sys

import gdstk
import pytest

from lasplit import tech
from lasplit.cells import get, schematic
from lasplit.errors import LasplitError
from lasplit.layout import conform, grid
from lasplit.spec import spec

from layout_cases import CELLS, built, cases, damaged, each_cell

pytestmark = pytest.mark.xdist_group("layout")   # one xdist worker, its session fixtures


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def views(cell, tmp_path_factory):
    return built(tmp_path_factory.mktemp(f"layout_{cell}"), cell)


def test_grid_refuses_off_grid_points():
    assert grid.nm(0.46) == 460
    with pytest.raises(LasplitError, match="off the 5 nm grid"):
        grid.nm(0.462)
    with pytest.raises(LasplitError, match="whole number of nm"):
        grid.nm(0.4605)
    cv = grid.Canvas("t")
    with pytest.raises(LasplitError, match="off the 5 nm grid"):
        cv.rect("li1", 0, 0, 172, 170)
    with pytest.raises(LasplitError, match="empty"):
        cv.rect("li1", 0, 0, 0, 170)
    with pytest.raises(LasplitError, match="unknown layer"):
        cv.rect("met9", 0, 0, 170, 170)
    assert grid.on_track("met2_x", 1610) == 1610
    with pytest.raises(LasplitError, match="not on a met2_x track"):
        grid.on_track("met2_x", 1615)
    with pytest.raises(LasplitError, match="unknown track set"):
        grid.track("met7_x", 0)
    with pytest.raises(LasplitError, match="whole number of sites"):
        grid.HdTemplate(0)


def test_template_figures_are_the_spec():
    t = spec()["template"]
    assert grid.ROW == round(t["row_height_um"] * 1000)
    assert grid.SITE == round(t["site_um"] * 1000)
    assert grid.RAIL == round(t["rail_width_um"] * 1000)
    assert [grid.track("met2_x", k) for k in range(4)] == [230, 690, 1150, 1610]


def test_cell_keeps_the_template_contract(cell, views):
    assert conform.problems(views["gds"], cell) == []


@pytest.mark.parametrize("case", cases("layout_damage.toml"), ids=lambda c: c["name"])
def test_template_check_catches_damage(cell, case, views, tmp_path):
    bad = damaged(views["gds"], case["ops"], tmp_path / "bad.gds", cell)
    found = conform.problems(bad, cell)
    if case["problem"]:
        assert any(case["problem"] in p for p in found), found
    else:
        assert found == []


def test_cell_figures(cell, views):
    mod = get(cell)
    lib = gdstk.read_gds(str(views["gds"]))
    assert [c.name for c in lib.cells] == [cell]          # no kit cell in our library
    top = lib.cells[0]
    (x0, y0), (x1, y1) = [p for p in top.polygons
                          if (p.layer, p.datatype) == tech.LAYERS["boundary"]][0].bounding_box()
    assert (x0, y0) == (0, 0)
    assert round(x1 / tech.SITE_W, 6) == mod.sites
    assert mod.sites >= len(mod.layout.pins) == 4         # a met2 track for each control pin
    assert round(y1, 6) == tech.ROW_H


def test_build_outputs(cell, views):
    assert views["cdl"].read_text() == schematic(cell).read_text()
    assert views["lef"].name == f"{cell}.lef"
    assert views["gds"].parent.name == cell


def test_build_is_deterministic(cell, views, tmp_path):
    again = built(tmp_path, cell)
    assert again["gds"].read_bytes() == views["gds"].read_bytes()
    assert again["lef"].read_bytes() == views["lef"].read_bytes()


@each_cell()
def test_cli_build_and_refusals(cell, tmp_path):
    run = lambda *a: subprocess.run([sys.executable, "-m", "lasplit", *a], capture_output=True,
                                    text=True, cwd=tmp_path)
    ok = run("build", cell, "--grid", "hd", "--out", "b", "--lib", "l")
    assert ok.returncode == 0, ok.stderr
    assert (tmp_path / "b" / cell / f"{cell}.gds").is_file()
    assert (tmp_path / "l" / f"{cell}.lef").is_file()
    bad = run("build", cell, "--grid", "hs")
    assert bad.returncode == 2 and "unknown grid 'hs'" in bad.stderr
    bad = run("build", "scrl_nand_9")
    assert bad.returncode == 2 and "unknown cell 'scrl_nand_9'" in bad.stderr
