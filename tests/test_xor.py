"""Gate 8: no registered cell is a copy of a kit cell (XOR of diff, poly, li1, met1, 8 orientations)."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.signoff import xor

from lasplit.cells import get

from layout_cases import CELLS, built

pytestmark = pytest.mark.xdist_group("layout")   # one xdist worker, its session fixtures

KITS = sorted({get(c).kit for c in CELLS})       # each registered cell's kit counterpart


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def gds(cell, tmp_path_factory):
    return built(tmp_path_factory.mktemp(f"xor_{cell}"), cell)["gds"]


def _copy(path, trans: kdb.Trans, kit_cell: str, nudge: int = 0):
    """A kit cell, turned by trans and moved, under another name; nudge moves one li1 shape."""
    kit = kdb.Layout()
    kit.read(str(tech.ref_file("gds", "gds")))
    src = kit.cell(kit_cell)
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("not_a_kit_cell")
    t = kdb.Trans(12345, -6789) * trans
    for ld in xor.XOR_LAYERS + ((64, 20), (235, 4)):
        idx = kit.find_layer(*ld)
        if idx is None:
            continue
        for k, p in enumerate(kdb.Region(src.begin_shapes_rec(idx)).merged().each()):
            if nudge and ld == (67, 20) and k == 0:
                p = p.moved(nudge, 0)
            cell.shapes(ly.layer(*ld)).insert(p.transformed(t))
    ly.write(str(path))
    return path


def test_cell_equals_no_kit_cell(cell, gds):
    assert len(xor.kit_signatures()) >= 400
    assert xor.equal_kit_cells(gds, cell) == []


@pytest.mark.parametrize("kit_cell", KITS)
@pytest.mark.parametrize("trans", xor.ORIENTATIONS, ids=lambda t: str(t).split()[0])
def test_kit_cell_under_another_name_is_found(trans, kit_cell, tmp_path):
    path = _copy(tmp_path / "copy.gds", trans, kit_cell)
    found = xor.equal_kit_cells(path, "not_a_kit_cell")
    back = str(trans.inverted()).split()[0]
    assert (kit_cell, back) in found, found


@pytest.mark.parametrize("kit_cell", KITS)
def test_kit_cell_nudged_one_step_is_not_found(kit_cell, tmp_path):
    path = _copy(tmp_path / "copy.gds", kdb.Trans(1, True), kit_cell, nudge=5)
    assert all(name != kit_cell for name, _ in xor.equal_kit_cells(path, "not_a_kit_cell"))


def test_bad_inputs_are_refused(cell, gds, tmp_path):
    with pytest.raises(LasplitError, match="holds no cell"):
        xor.equal_kit_cells(gds, "scrl_inv_9")
    with pytest.raises(LasplitError, match="GDS missing"):
        xor.equal_kit_cells(tmp_path / "none.gds", cell)
    empty = tmp_path / "empty.gds"
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.write(str(empty))
    with pytest.raises(LasplitError, match="holds no cell"):
        xor.equal_kit_cells(gds, cell, kit_gds=empty)
