"""The views of the cells built before the cell families came in, byte for byte: each cell
of tests/cases/view_digests.toml is built again (`lasplit build CELL --grid hd`) and its GDS,
LEF and hand schematic hashed; every line of that file must match, and every cell it names
must be registered."""
from __future__ import annotations

import hashlib
import tomllib

import pytest

from conftest import REPO, run_lasplit

DIGESTS = tomllib.loads((REPO / "tests/cases/view_digests.toml").read_text())


def _sha(path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_digests_name_registered_cells_and_all_three_views():
    from lasplit.cells import names
    assert DIGESTS, "tests/cases/view_digests.toml holds no cell"
    for cell, views in DIGESTS.items():
        assert cell in names(), f"{cell} of view_digests.toml is not registered"
        assert sorted(views) == ["cdl", "gds", "lef"], f"{cell}: {sorted(views)}"


@pytest.mark.parametrize("cell", sorted(DIGESTS))
def test_views_are_byte_identical_to_the_digest(cell, tmp_path):
    r = run_lasplit("build", cell, "--grid", "hd", "--out", tmp_path, "--lib", tmp_path / "lib")
    assert r.returncode == 0, r.stderr
    got = {"gds": _sha(tmp_path / cell / f"{cell}.gds"), "lef": _sha(tmp_path / "lib" / f"{cell}.lef"),
           "cdl": _sha(REPO / "schematics" / f"{cell}.cdl")}
    assert _sha(tmp_path / cell / f"{cell}.cdl") == got["cdl"], "the built CDL is not the hand schematic"
    assert got == DIGESTS[cell]


def test_a_changed_byte_is_caught(tmp_path):
    """The comparison itself: one byte of a built GDS changed gives another digest."""
    cell = sorted(DIGESTS)[0]
    r = run_lasplit("build", cell, "--grid", "hd", "--out", tmp_path, "--lib", tmp_path / "lib")
    assert r.returncode == 0, r.stderr
    gds = tmp_path / cell / f"{cell}.gds"
    data = bytearray(gds.read_bytes())
    data[-10] ^= 1
    gds.write_bytes(bytes(data))
    assert _sha(gds) != DIGESTS[cell]["gds"]
