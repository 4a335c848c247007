"""Gate: pin access (lasplit.signoff.access). OpenROAD's own pin access (the step the flow
runs before global route) reaches every signal pin of every registered cell from its
LEF, in every orientation and met1 offset a block can give it. A pin boxed in by met1 (an
OBS over it in the LEF, or met1 drawn over it in the GDS and carried into a LEF that the
LEF gate passes) is named. The limit, as close as OpenROAD lets it be drawn: met1 framing
the router's smallest pad (the met1 of L1M1_PR at the access point it chose) at exactly
m1.2 across the met1 direction, open along it, passes; the same frame 5 nm closer fails.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.layout.build import gds_bytes
from lasplit.roles import ROLE, SIGNAL_ROLES
from lasplit.signoff import access
from lasplit.views import lef

from layout_cases import CELLS, built, port
from layout_cases import pin_access as cached_pin_access

pytestmark = pytest.mark.xdist_group("access")    # one xdist worker, its module fixtures

M12 = grid.RULES["m1.2"]


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def views(cell, tmp_path_factory):
    return built(tmp_path_factory.mktemp(f"access_{cell}"), cell)


@pytest.fixture(scope="module")
def intact(cell, views, tmp_path_factory, run_cache):
    """Pin access on the intact LEF: made once in this pytest run for the same LEF bytes
    (`lasplit signoff` of the cell in tests/test_drc.py runs the same)."""
    return cached_pin_access(run_cache, views["lef"], cell, tmp_path_factory.mktemp(f"pa_{cell}"))


def _run(cell, text: str, path: Path, pins=None) -> access.Result:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return access.pin_access(path, cell, path.parent / f"pa_{path.stem}", pins=pins)


def _with_obs(text: str, layer: str, rects: list) -> str:
    """The LEF text with OBS rects (nm) added on layer."""
    add = "".join(f"        RECT {' '.join(f'{v / 1000:.3f}' for v in r)} ;\n" for r in rects)
    assert "  OBS\n" in text
    return text.replace("  OBS\n", f"  OBS\n      LAYER {layer} ;\n{add}", 1)


def _frame(text: str, cell: str, pin: str, at: tuple, space: tuple) -> str:
    """The LEF with met1 OBS boxing in the pin but a window: the met1 pad of L1M1_PR at the
    access point `at`, with space (west, south, east, north) nm clear around it, and an exit
    along the met1 direction (the side, east or west, where the cell's own met1 leaves the
    longer run free). The frame spans the pin and 600 nm around it, inside the cell."""
    w, h = access._size(text, cell)
    rects = [r for _, r in lef.parse(text)[pin]]
    ox0, oy0 = max(min(r[0] for r in rects) - 600, 0), max(min(r[1] for r in rects) - 600, 0)
    ox1, oy1 = min(max(r[2] for r in rects) + 600, w), min(max(r[3] for r in rects) + 600, h)
    (hx, hy), (x, y) = access.via_pad(), at
    win = (x - hx - space[0], y - hy - space[1], x + hx + space[2], y + hy + space[3])
    own = [r for layer, r in lef.obstructions(text) if layer == "met1"]
    own += [r for p, rr in lef.parse(text).items() if p != pin for layer, r in rr if layer == "met1"]
    band = [r for r in own if r[1] < win[3] and r[3] > win[1]]
    east = min([r[0] for r in band if r[2] > win[2]] + [ox1]) - win[2]
    west = win[0] - max([r[2] for r in band if r[0] < win[0]] + [ox0])
    back = (ox0, win[1], win[0], win[3]) if east >= west else (win[2], win[1], ox1, win[3])
    bars = [(ox0, oy0, ox1, win[1]), (ox0, win[3], ox1, oy1), back]
    return _with_obs(text, "met1", [b for b in bars if b[2] > b[0] and b[3] > b[1]])


def _point(result: access.Result, pin: str) -> tuple:
    """The access point the router chose on pin in the first R0 placement (cell coordinates)."""
    res = next(p for p in result.pins if p.pin == pin)
    return res.points[access.placements(1)[0][0]][0][:2]


# --- the gate on the cells as built ---------------------------------------------------

def test_placements_cover_every_orientation_and_met1_offset(cell):
    places = access.placements(get(cell).sites)
    pitch = grid.TRACKS["met1_y"][1]
    assert {(o, x % pitch) for _, o, x, _ in places} == {
        (o, k * 20) for o in access.ORIENTS for k in range(pitch // 20)}
    assert all(x % grid.SITE == 0 and y % grid.ROW == 0 for _, _, x, y in places)
    assert len({n for n, _, _, _ in places}) == len(places) == 4 * 17


def test_every_signal_pin_is_reached(cell, intact, views):
    """Every signal pin (lasplit.roles: a gate's inputs and Y, the latch's AF, AR and Y)."""
    mod = get(cell)
    assert intact.ok, intact.summary()
    assert [p.pin for p in intact.pins] == [p for p in mod.ports if mod.roles[p] in SIGNAL_ROLES]
    assert set(mod.inputs + [mod.output]) <= {p.pin for p in intact.pins}
    assert {r for r in SIGNAL_ROLES if ROLE[r].pin in ("gate", "strap")} == set(SIGNAL_ROLES)
    pins = lef.parse(views["lef"].read_text())
    names = [n for n, _, _, _ in access.placements(mod.sites)]
    for p in intact.pins:
        assert sorted(p.points) == sorted(names)
        for pts in p.points.values():       # each access point lies on the pin's li1
            assert pts and all(any(layer == lay == "li1" and r[0] <= x <= r[2] and r[1] <= y <= r[3]
                                   for lay, r in pins[p.pin]) for x, y, layer in pts)


# --- a pin boxed in -------------------------------------------------------------------

# the pins of the damage cases, by role: a gate's first input (the latch's AF) and the
# output (every signal pin, the latch's AR too, is reached in test_every_signal_pin_is_reached)
ROLES = ["input|fwd_data", "output"]


@pytest.mark.parametrize("role", ROLES)
def test_pin_under_an_obs_is_named(cell, role, intact, views, tmp_path):
    """An OBS met1 grown over the pin of a role (the pin's own li1 rects): no mcon can land
    on it without its pad touching met1. That pin fails, by name; the others pass."""
    text = views["lef"].read_text()
    pin = port(cell, role)
    bad = _with_obs(text, "met1", [r for _, r in lef.parse(text)[pin]])
    found = _run(cell, bad, tmp_path / f"{cell}.lef")
    assert not found.ok and found.failed() == [pin], found.summary()
    assert "no access point (OpenROAD DRT-0073" in next(p.detail for p in found.pins if p.pin == pin)


@pytest.mark.parametrize("role", ROLES)
def test_met1_drawn_over_a_pin_passes_the_lef_gate_and_fails_pin_access(cell, role, views, tmp_path):
    """met1 drawn in the GDS over the pin of a role, the LEF made from that GDS: the LEF gate
    finds it faithful (an OBS covers the met1), pin access names the pin."""
    pin = port(cell, role)
    _, boxes = lef.pins_from_gds(views["gds"], cell)[pin]
    lib = gdstk.read_gds(str(views["gds"]))
    top = {c.name: c for c in lib.cells}[cell]
    ld = tech.LAYERS["met1"]
    for b in boxes:
        top.add(gdstk.rectangle((b.left / 1000, b.bottom / 1000), (b.right / 1000, b.top / 1000),
                                layer=ld[0], datatype=ld[1]))
    gds = tmp_path / "gds" / f"{cell}.gds"
    gds.parent.mkdir()
    gds.write_bytes(gds_bytes(lib))
    bad = tmp_path / f"{cell}.lef"
    lef.write(gds, cell, bad)
    assert lef.check(bad, gds) == []
    found = access.pin_access(bad, cell, tmp_path / "pa")
    assert not found.ok and pin in found.failed(), found.summary()


# --- the limit: the router's pad at m1.2 ----------------------------------------------

@pytest.mark.parametrize("role", ROLES)
def test_pad_window_at_m12_passes_and_5_nm_closer_fails(cell, role, intact, views, tmp_path):
    """met1 framing the pad of L1M1_PR at the access point the router chose: exactly m1.2
    below and above it (and on the side away from the exit) passes; the frame's south or
    north side 5 nm closer fails. Along the met1 direction the router also needs an exit
    (a wire stub from the pad), so one side stays open."""
    text = views["lef"].read_text()
    pin = port(cell, role)
    at = _point(intact, pin)
    inside = _run(cell, _frame(text, cell, pin, at, (M12,) * 4), tmp_path / "inside.lef", [pin])
    assert inside.ok, inside.summary()
    for side, space in (("south", (M12, M12 - 5, M12, M12)), ("north", (M12, M12, M12, M12 - 5))):
        past = _run(cell, _frame(text, cell, pin, at, space), tmp_path / f"{side}.lef", [pin])
        assert not past.ok and past.failed() == [pin], (side, past.summary())


# --- what the gate refuses --------------------------------------------------------------

def test_missing_lef_and_a_lef_of_no_whole_sites_are_refused(cell, views, tmp_path):
    with pytest.raises(LasplitError, match="LEF missing"):
        access.pin_access(tmp_path / "none.lef", cell, tmp_path / "pa")
    text = views["lef"].read_text()
    size = re.search(r"^  SIZE (\S+) BY", text, re.M).group(1)
    bad = tmp_path / f"{cell}.lef"
    bad.write_text(text.replace(f"SIZE {size} BY", f"SIZE {float(size) + 0.005:.3f} BY"))
    with pytest.raises(LasplitError, match="not whole hd sites"):
        access.pin_access(bad, cell, tmp_path / "pa")


def test_run_that_stops_before_its_report_is_refused(cell, views, tmp_path, monkeypatch):
    """OpenROAD's pin access ending without the script's last line (the pin_access call
    dropped): no verdict is read from it."""
    script = access._script

    def cut(*a):
        v, tcl = script(*a)
        assert "\npin_access\n" in tcl
        return v, tcl.replace("\npin_access\n", "\nexit 0\n")

    monkeypatch.setattr(access, "_script", cut)
    with pytest.raises(LasplitError, match=r"OpenROAD pin access on \S+ wrote no result"):
        access.pin_access(views["lef"], cell, tmp_path / "pa")


def test_tech_lef_via_pad_is_the_smallest(cell):
    """L1M1_PR's met1 (0.29 x 0.23) is the smallest pad of the li1-met1 vias: the others are
    it turned or larger."""
    text = access.tech_lef().read_text()
    names = re.findall(r"^VIA (L1M1_\S+) DEFAULT", text, re.M)
    pads = {n: access.via_pad(n) for n in names}
    hx, hy = access.via_pad()
    assert (hx, hy) == (145, 115)
    assert all(a * b >= hx * hy and max(a, b) >= hx for a, b in pads.values()), pads




def test_report_without_an_access_point_or_an_instance_fails(cell, views, tmp_path):
    """The report of a run that ends, edited: an instance listed with no preferred access
    point fails the pin, naming the instance; an instance missing from it is refused."""
    pin = port(cell, "input|fwd_data")
    assert access.pin_access(views["lef"], cell, tmp_path, pins=[pin]).ok
    text = (tmp_path / pin / "pa.log").read_text()
    size = access._size(views["lef"].read_text(), cell)
    places = access.placements(get(cell).sites)
    first = places[0][0]
    line = re.search(rf"^ACCESS {first} {pin} .*$", text, re.M).group(0)
    res = access._parse(text.replace(line, f"ACCESS {first} {pin} 0"), pin, places, size)
    assert not res.ok and f"no preferred access point on {first}" in res.detail
    with pytest.raises(LasplitError, match=rf"no access report for {first}"):
        access._parse(text.replace(line + "\n", ""), pin, places, size)
