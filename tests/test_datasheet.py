"""The datasheet: its figures equal the views and runs they come from, and each is
held to an independent simulation (its own bench) tightly enough to catch a factor
of 2. A damaged copy (an energy halved, a delay doubled, the area off) is caught.
"""
from __future__ import annotations

import re

import pytest

import simcases as sc
from benches.inv_bench import inv_energy_per_item
from conftest import REPO
from lasplit.layout import gdsread
from lasplit.signoff.extract import cell_gds
from lasplit.sim import sequence
from lasplit.spec import spec
from lasplit.views import datasheet, liberty

pytestmark = pytest.mark.xdist_group("sim_energy")   # shares the energy sweep's run

W = spec()["waveform"]
COMMITTED = REPO / "datasheets" / f"{sc.CELL}.md"
REGEN_REL = spec()["tolerances"]["liberty_regen_rel"]   # a regeneration repeats within 1 %
INDEPENDENT_REL = 0.05                                  # a factor of 2 is far outside


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


@pytest.fixture(scope="module")
def regenerated(root):
    sc.sweep(root)
    path = datasheet.write(sc.CELL, root / "waves", REPO / "lib", root / "datasheets")
    return datasheet.parse(path.read_text())


@pytest.fixture(scope="module")
def committed():
    assert COMMITTED.is_file(), f"{COMMITTED} missing: run make datasheets"
    return datasheet.parse(COMMITTED.read_text())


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


def test_committed_equals_regenerated(committed, regenerated):
    assert len(committed["energy"]) == len(W["energy_sweep_ns"])
    assert set(committed["delays"]) == set(spec()["signoff"]["liberty_corners"])
    assert differences(committed, regenerated, REGEN_REL) == []


def test_levels_note_names_each_failing_ramp(root, regenerated):
    """The page names exactly the sweep's ramps where Y missed its levels."""
    import json
    rows = json.loads((root / "waves" / f"{sc.CELL}_tt.json").read_text())["results"]["ramps"]
    assert regenerated["levels_missed"] == [r["ramp_ns"] for r in rows if not r["levels_ok"]]
    assert datasheet.parse(datasheet.level_note({2.0: {"levels_ok": False, "n_level_errors": 3},
                                                 20.0: {"levels_ok": True, "n_level_errors": 0}})
                           )["levels_missed"] == [2.0]


def test_area_is_the_layout(root, committed):
    """Area against the drawn boundary of the built GDS (not the LEF it was read from)."""
    ly, top = gdsread.top(cell_gds(sc.CELL, root / "build"), sc.CELL)
    box = top.dbbox()
    boundary = ly.layer(235, 4)
    b = top.dbbox_per_layer(boundary)
    assert committed["area_um2"] == pytest.approx(b.width() * b.height(), rel=1e-6)
    assert b.height() == pytest.approx(2.72) and box.height() > 0


def test_energy_against_liberty(committed):
    """The datasheet's energy at the Liberty index ramps equals the tt Liberty's per-item
    energy at the reference load (the Liberty is held to an independent bench in
    test_liberty)."""
    lib = liberty.read(REPO / "lib" / "lasplit_tt.lib")
    for t in W["ramps_ns"]:
        e_lib = liberty.lookup(liberty.arc(lib, sc.CELL, "rise_power"), t, W["reference_load_ff"] * 1e-3)
        assert close(committed["energy"][float(t)]["e_item_fj"], e_lib * 1e3, 0.02), t


def test_kit_energy_against_independent_bench(root, committed):
    ref = committed["energy"][20.0]["inv_e_item_fj"]
    period_ns = 2 * sequence.TICKS * 20          # two items of the 20 ns cycle, one toggle each
    got = inv_energy_per_item("tt", W["reference_load_ff"], period_ns, 0.3, root / "build",
                              root / "inv_bench")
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


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_datasheet_is_caught(name, regenerated):
    text = COMMITTED.read_text()
    bad = DAMAGES[name](text)
    assert bad != text, name
    assert differences(datasheet.parse(bad), regenerated, REGEN_REL), name
