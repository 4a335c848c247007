"""The datasheet of every registered cell: its figures equal the views and runs they
come from, and each is held to an independent simulation (its own bench) tightly
enough to catch a factor of 2. A damaged copy (an energy halved, a delay doubled, the
area off) is caught on every cell.
"""
from __future__ import annotations

import functools
import re

import pytest

import simcases as sc
from benches.kit_bench import kit_energy_per_item
from conftest import REPO
from lasplit.layout import gdsread
from lasplit.signoff.extract import cell_gds
from lasplit.sim import sequence
from lasplit.spec import spec
from lasplit.views import datasheet, liberty

W = spec()["waveform"]
REGEN_REL = spec()["tolerances"]["liberty_regen_rel"]   # a regeneration repeats within 1 %
INDEPENDENT_REL = 0.05                                  # a factor of 2 is far outside


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


def committed_path(cell: str):
    return REPO / "datasheets" / f"{cell}.md"


@functools.cache
def regenerated(root, cell: str) -> dict:
    """The page made again from this run's sweep and audits (simcases: shared with the
    energy and optional-device gates in the cell's group) and the committed Liberty."""
    sc.sweep(root, cell)
    sc.audits(root, cell)
    path = datasheet.write(cell, root / "waves", REPO / "lib", root / "datasheets")
    return datasheet.parse(path.read_text())


def committed(cell: str) -> dict:
    path = committed_path(cell)
    assert path.is_file(), f"{path} missing: run make datasheets"
    return datasheet.parse(path.read_text())


each_cell = sc.each_cell("sim_energy")


def close(a: float, b: float, rel: float) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b))


def differences(page: dict, ref: dict, rel: float) -> list[str]:
    out = []
    if not close(page["area_um2"], ref["area_um2"], rel):
        out.append(f"area {page['area_um2']} against {ref['area_um2']}")
    if page["levels_missed"] is None or page["levels_missed"] != ref["levels_missed"]:
        out.append(f"levels missed at {page['levels_missed']} ns against {ref['levels_missed']}")
    if not abs(page["n"] - ref["n"]) <= 0.005:
        out.append(f"exponent {page['n']} against {ref['n']}")
    if sorted(page["energy"]) != sorted(ref["energy"]):
        out.append(f"energy ramps {sorted(page['energy'])} against {sorted(ref['energy'])}")
    for t, row in page["energy"].items():
        for k, v in row.items():
            if t in ref["energy"] and not close(v, ref["energy"][t][k], rel):
                out.append(f"{k} at {t:g} ns: {v} against {ref['energy'][t][k]}")
    rows = [(c, t) for c, by_t in page["delays"].items() for t in by_t]
    ref_rows = [(c, t) for c, by_t in ref["delays"].items() for t in by_t]
    if sorted(rows) != sorted(ref_rows):
        out.append(f"delay rows {sorted(rows)} against {sorted(ref_rows)}")
    for c, by_t in page["delays"].items():
        for t, row in by_t.items():
            for k, v in row.items():
                if (c, t) in ref_rows and not close(v, ref["delays"][c][t][k], rel):
                    out.append(f"{c} {k} at {t:g} ns: {v} against {ref['delays'][c][t][k]}")
    return out


@each_cell
def test_committed_equals_regenerated(cell, root):
    page = committed(cell)
    assert len(page["energy"]) == len(W["energy_sweep_ns"])
    assert set(page["delays"]) == set(spec()["signoff"]["liberty_corners"])
    assert differences(page, regenerated(root, cell), REGEN_REL) == []


@each_cell
def test_levels_note_names_each_failing_ramp(cell, root):
    """The page names exactly the sweep's ramps where Y missed its levels."""
    import json
    regen = regenerated(root, cell)
    rows = json.loads((root / "waves" / f"{cell}_tt.json").read_text())["results"]["ramps"]
    assert regen["levels_missed"] == [r["ramp_ns"] for r in rows if not r["levels_ok"]]
    assert datasheet.parse(datasheet.level_note({2.0: {"levels_ok": False, "n_level_errors": 3},
                                                 20.0: {"levels_ok": True, "n_level_errors": 0}})
                           )["levels_missed"] == [2.0]


@each_cell
def test_area_is_the_layout(cell, root):
    """Area against the drawn boundary of the built GDS (not the LEF it was read from)."""
    page = committed(cell)
    ly, top = gdsread.top(cell_gds(cell, root / "build"), cell)
    box = top.dbbox()
    boundary = ly.layer(235, 4)
    b = top.dbbox_per_layer(boundary)
    assert page["area_um2"] == pytest.approx(b.width() * b.height(), rel=1e-6)
    assert b.height() == pytest.approx(2.72) and box.height() > 0


@each_cell
def test_energy_against_liberty(cell):
    """The datasheet's energy at the Liberty index ramps equals the tt Liberty's per-item
    energy at the reference load (the Liberty is held to an independent bench in
    test_liberty)."""
    page = committed(cell)
    lib = liberty.read(REPO / "lib" / "lasplit_tt.lib")
    for t in W["ramps_ns"]:
        e_lib = liberty.lookup(liberty.arc(lib, cell, "rise_power"), t, W["reference_load_ff"] * 1e-3)
        assert close(page["energy"][float(t)]["e_item_fj"], e_lib * 1e3, 0.02), t


@each_cell
def test_kit_energy_against_independent_bench(cell, root):
    """The kit counterpart's energy per item (the datasheet's, from the bench's run) against
    its own deck with the same data, one item a 20 ns cycle."""
    ref = committed(cell)["energy"][20.0]["inv_e_item_fj"]
    got = kit_energy_per_item(cell, "tt", W["reference_load_ff"], sequence.TICKS * 20, 0.3,
                              root / "build", root / f"kit_bench_{cell}")
    assert close(got, ref, INDEPENDENT_REL), (got, ref)


def halve_energy(text: str) -> str:
    row = re.search(r"^\| 20 \| ([\d.]+) \|", text, re.M)
    return text.replace(row.group(0), f"| 20 | {float(row.group(1)) / 2:.4g} |")


DAMAGES = {
    "energy at 20 ns halved": halve_energy,
    "a delay doubled": lambda t: re.sub(r"^(\| tt \| 20 \| )([\d.]+)",
                                        lambda m: m.group(1) + f"{2 * float(m.group(2)):.4g}", t, flags=re.M),
    "area off by a site": lambda t: re.sub(r"^(\| \w+ \| [\d.]+ x 2.72 \| )([\d.]+)",
                                           lambda m: m.group(1) + f"{float(m.group(2)) + 0.46 * 2.72:.4f}",
                                           t, count=1, flags=re.M),
    "exponent made -1.0": lambda t: re.sub(r"n = -?[\d.]+ \(target", "n = -1.000 (target", t),
    "a level failure left out": lambda t: re.sub(r"^Y misses its levels .*$", "Y reads right.", t, flags=re.M),
    "a corner's delay row dropped": lambda t: re.sub(r"^\| ss \| 200 \|.*\n", "", t, flags=re.M),
}


@each_cell
@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_datasheet_is_caught(name, cell, root):
    text = committed_path(cell).read_text()
    bad = DAMAGES[name](text)
    assert bad != text, name
    assert differences(datasheet.parse(bad), regenerated(root, cell), REGEN_REL), name
