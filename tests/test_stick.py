"""The stick rows of every registered cell (lasplit.layout.stick): the quick checks first
(rows against the hand schematic, x from the rules, y from the template, determinism),
then each refusal: a case just past it, refused naming the column, beside one just
inside it that is drawn.
"""
from __future__ import annotations

import dataclasses
import re
import types
from collections import Counter

import pytest

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import grid, stick
from lasplit.layout.build import gds_bytes
from lasplit.layout.stick import EMPTY, Route, schematic_fets
from lasplit.spec import spec

from layout_cases import CELLS, each_cell, port

pytestmark = pytest.mark.xdist_group("layout")


def sticks(cell: str, **changes) -> stick.Sticks:
    """The cell's stick rows, with fields replaced."""
    return dataclasses.replace(get(cell).layout, **changes)


def stand_in(cell: str, schematic=None):
    """What a Sticks asks of a Cell, its schematic replaced by another file."""
    mod = get(cell)
    return types.SimpleNamespace(name=mod.name, schematic=schematic or mod.schematic,
                                 roles=mod.roles, ports=mod.ports)


def drawn(cell: str, rows: stick.Sticks, schematic=None) -> stick._Plan:
    return rows.plan(stand_in(cell, schematic))


# --- quick checks --------------------------------------------------------------------

@each_cell()
def test_rows_match_the_schematic(cell):
    """The rows' transistors are the hand schematic's: kind, gate, channel nets, W."""
    mod = get(cell)
    ours, theirs = mod.layout.fets(), schematic_fets(mod.schematic, cell)
    assert Counter(ours) == Counter(theirs) and len(ours) == len(theirs)
    dev = spec()["devices"]
    assert {f.w for f in ours if f.kind == "n"} == {grid.nm(dev["nfet_w_um"])}
    assert {f.w for f in ours if f.kind == "p"} == {grid.nm(dev["pfet_w_um"])}
    mod.layout.check_schematic(mod)


def test_x_from_the_rules_y_from_the_template():
    R = grid.RULES
    assert stick.pitch() == R["licon"] + 2 * R["licon.11"] + stick.gate_length() == 420
    assert stick.pitch() > R["poly.1a"] + R["poly.2"] and stick.pitch() > R["licon"] + R["licon.2"]
    assert stick.col_x(0) - R["licon"] // 2 - R["licon.5a"] == R["diff.edge"]
    gx0, gx1 = stick.gate_x(0)
    assert gx0 - (stick.col_x(0) + R["licon"] // 2) == R["licon.11"] == stick.col_x(1) - R["licon"] // 2 - gx1
    rows = grid.diff_rows()
    assert (rows["n"][0] + rows["n"][1]) // 2 == grid.track("li1_y", 1)
    assert rows["p"][0] - grid.LEVELS["upper"] - R["licon"] // 2 == R["licon.14p"]
    assert grid.LEVELS["mid"] == sum(grid.NPC_Y) // 2
    assert grid.LEVELS["upper"] - grid.LEVELS["mid"] == R["licon"] + 2 * R["licon.8"] + R["poly.2"]


@each_cell()
def test_layout_is_deterministic(cell):
    mod = get(cell)
    assert gds_bytes(mod.draw()) == gds_bytes(mod.draw())
    assert mod.layout.plan(mod) == mod.layout.plan(mod)


@each_cell()
def test_width_is_the_fewest_sites(cell):
    """The width holds every shape its margin from the right edge (npc where it reaches past
    the template's band), every pfet gate hvtp.4 from both edges and every met2 track used,
    and one site less would not."""
    mod = get(cell)
    plan, R = mod.layout.plan(mod), grid.RULES
    margin = stick.margins()
    assert margin == {"diff": R["diff.edge"], "poly": R["poly.edge"], "li1": R["li.edge"],
                      "met1": R["m1.edge"], "met2": R["m2.edge"], "npc": R["npc.2"] // 2}
    need = [b[2] + margin.get(layer, 0) for layer, b, _ in plan.shapes if layer != "npc" or stick.protrudes(b)]
    need += [grid.site_x(t + 1) for t in mod.layout.pins.values()]
    for i in range(mod.layout.ncols - 1):
        if mod.layout.gate("p", i) != EMPTY:
            assert mod.layout.gate_x(i)[0] >= R["hvtp.4"]
            need.append(mod.layout.gate_x(i)[1] + R["hvtp.4"])
    assert grid.site_x(plan.sites - 1) < max(need) <= grid.site_x(plan.sites) == grid.site_x(mod.sites)


@each_cell()
def test_origin_is_the_least_the_left_edge_allows(cell):
    """Column 0 stands as far left as the margins let it: every shape keeps its margin from
    the left edge (npc where it reaches past the template's band), and a shape that moves
    with the columns (diffusion, poly, li1, npc of the gate contacts) stands exactly at its
    margin, so that one grid step further left would not keep it."""
    mod = get(cell)
    rows, margin = mod.layout, stick.margins()
    plan = rows.plan(mod)
    slack = [(b[0] - margin.get(layer, 0), layer) for layer, b, _ in plan.shapes
             if layer in margin and (layer != "npc" or stick.protrudes(b))]
    assert min(v for v, _ in slack) >= 0, sorted(slack)[:3]
    assert min(v for v, layer in slack if layer in ("diff", "poly", "li1", "npc")) == 0, sorted(slack)[:3]
    assert rows.col_x(0) == rows.origin() and rows.col_x(1) - rows.col_x(0) == stick.pitch()
    assert (rows.origin() == stick.first_col()) == all(not w.startswith(stick.SIDES) for w in rows.gates.values())


# --- refusals: rows that do not align or alternate -------------------------------------

@each_cell()
def test_rows_that_do_not_align_are_refused(cell):
    rows = get(cell).layout
    both = drawn(cell, sticks(cell, p=rows.p + (EMPTY, EMPTY), n=rows.n + (EMPTY, EMPTY)))
    assert both.shapes == drawn(cell, rows).shapes               # just inside: an empty column each
    k = rows.ncols
    with pytest.raises(LasplitError, match=rf"rows do not align: .*columns g{k - 1}\.\.c{k} of the n row face nothing"):
        drawn(cell, sticks(cell, n=rows.n + (EMPTY, EMPTY)))


@each_cell()
def test_rows_that_do_not_alternate_are_refused(cell):
    rows = get(cell).layout
    drawn(cell, rows)                                            # just inside: as described
    i = next(i for i in range(rows.ncols - 1) if rows.gate("p", i) != EMPTY)
    p = list(rows.p)
    p[2 * i], p[2 * i + 1] = p[2 * i + 1], p[2 * i]              # gate and contact swapped
    with pytest.raises(LasplitError, match=rf"the p row does not alternate: contact column c{i} "
                                           rf"holds gate net {rows.gate('p', i)}"):
        drawn(cell, sticks(cell, p=tuple(p)))
    p = list(rows.p)
    p[2 * i] = EMPTY                                             # the gate loses its left contact
    with pytest.raises(LasplitError, match=rf"gate {rows.gate('p', i)} at g{i} has no diffusion on its left"):
        drawn(cell, sticks(cell, p=tuple(p)))


# --- refusals: a transistor list that differs from the hand schematic -------------------

def _edit(cell: str, tmp_path, field: int | str | None, value: str | None = None):
    """The hand schematic with its first device line edited: token `field` (2 gate, 3 source,
    5 model) or parameter `field` (w) set to value; field None drops the line. Returns the
    file and the line's tokens before the edit."""
    lines = get(cell).schematic.read_text().splitlines()
    j = next(j for j, l in enumerate(lines) if l[:1] in "XxMm")
    w = lines[j].split()
    if field is None:
        del lines[j]
    elif isinstance(field, int):
        lines[j] = " ".join(w[:field] + [value] + w[field + 1:])
    else:
        lines[j] = re.sub(rf"\b{field}=\S+", f"{field}={value}", lines[j])
    out = tmp_path / f"{cell}.cdl"
    out.write_text("\n".join(lines) + "\n")
    return out, w


def _column(cell: str, tokens: list[str]) -> str:
    """The column of the rows' FET that a schematic line (before its edit) describes."""
    fet = next(f for f in schematic_fets(get(cell).schematic, cell) if f.where == tokens[0])
    return next(f.where for f in get(cell).layout.fets() if f == fet)


@each_cell()
def test_schematic_renamed_and_reordered_is_just_inside(cell, tmp_path):
    """Device names, their order and how W is written do not matter."""
    lines = get(cell).schematic.read_text().splitlines()
    devs = [l for l in lines if l[:1] in "XxMm"]
    others = [l for l in lines if l[:1] not in "XxMm" and not l.startswith(".ends")]
    renamed = [re.sub(r"^X(\S+)", r"XQ\1", re.sub(r"\bw=0\.(\d\d)\b", r"w=0.\g<1>0", l))
               for l in reversed(devs)]
    out = tmp_path / f"{cell}.cdl"
    out.write_text("\n".join(others + renamed + [".ends"]) + "\n")
    drawn(cell, get(cell).layout, out)


@each_cell()
@pytest.mark.parametrize("what", ["kind", "gate", "channel nets", "W"])
def test_schematic_that_differs_is_refused_before_any_geometry(cell, what, tmp_path, monkeypatch):
    """The first device with one attribute changed: its kind, its gate (the pass port; the
    latch's R), a channel net (the output; where the device already holds it, the first
    signal port it does not: the latch's AR) or W 5 nm wider. The column is named and
    nothing is drawn."""
    mod = get(cell)
    first = next(l for l in mod.schematic.read_text().splitlines() if l[:1] in "XxMm").split()
    gate = port(cell, "pass|rev_gate")                          # a control the first device lacks
    chan = next(p for p in [mod.output] + mod.ports if p not in first[1:4]
                and mod.roles[p] not in ("power", "ground", "nwell", "pwell"))   # a net it lacks
    if what == "kind":
        swap = {"sky130_fd_pr__pfet_01v8": "sky130_fd_pr__special_nfet_01v8",
                "sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__pfet_01v8"}
        out, tokens = _edit(cell, tmp_path, 5, swap[first[5]])
    elif what == "gate":
        out, tokens = _edit(cell, tmp_path, 2, gate)
    elif what == "channel nets":
        out, tokens = _edit(cell, tmp_path, 3, chan)
    else:
        w = float(re.search(r"\bw=(\S+)", " ".join(first)).group(1))
        out, tokens = _edit(cell, tmp_path, "w", f"{w + 0.005:.3f}")
    assert chan not in first[1:4] and first[2] != gate
    assert mod.family != "scrl_gate" or (chan, gate) == (mod.output, mod.port("pass"))
    monkeypatch.setattr(stick.grid, "Canvas", lambda *a, **k: pytest.fail("geometry drawn"))
    with pytest.raises(LasplitError, match=rf"column {re.escape(_column(cell, tokens))}: .*differs in {what}\)"):
        mod.layout.draw(stand_in(cell, out))


@each_cell()
def test_schematic_with_a_device_less_is_refused(cell, tmp_path):
    """The rows hold one FET the schematic has not: the counts, and its column, are named."""
    out, tokens = _edit(cell, tmp_path, None)
    with pytest.raises(LasplitError, match=rf"the rows hold \d+ nfets and \d+ pfets, the schematic .*"
                                           rf"column {re.escape(_column(cell, tokens))}: .* is not in the schematic"):
        drawn(cell, get(cell).layout, out)


@each_cell()
def test_schematic_with_a_device_more_is_refused(cell, tmp_path):
    lines = get(cell).schematic.read_text().splitlines()
    j = next(j for j, l in enumerate(lines) if l[:1] in "XxMm")
    lines.insert(j + 1, re.sub(r"^(\S+)", r"\1X", lines[j]))      # a copy, renamed
    out = tmp_path / f"{cell}.cdl"
    out.write_text("\n".join(lines) + "\n")
    with pytest.raises(LasplitError, match=r"the schematic's \S+X \(.*\) has no column in the rows"):
        drawn(cell, get(cell).layout, out)


# --- refusals: a diffusion contact on VPWR or VGND -----------------------------------------

@each_cell()
@pytest.mark.parametrize("row,role", [("p", "power"), ("n", "ground"), ("p", "nwell"), ("n", "pwell")])
def test_diffusion_contact_on_a_supply_is_refused(cell, row, role):
    rows = get(cell).layout
    k = next(k for k in range(rows.ncols) if rows.net(row, k) != EMPTY)
    entries = list(rows.row(row))
    supply = get(cell).port(role)
    drawn(cell, rows)                                            # just inside: a power-clock there
    assert get(cell).roles.get(entries[2 * k]) not in ("power", "ground", "nwell", "pwell")
    entries[2 * k] = supply
    with pytest.raises(LasplitError, match=rf"the {row} row has a diffusion contact on {supply} at c{k}"):
        drawn(cell, sticks(cell, **{row: tuple(entries)}))


# --- refusals: a net in two columns that nothing joins ------------------------------------

ROUTES = [(c, i) for c in CELLS for i in range(len(get(c).layout.routes))]


@pytest.mark.parametrize("cell,i", ROUTES, ids=[f"{c}-{get(c).layout.routes[i].net}" for c, i in ROUTES])
def test_net_that_nothing_joins_is_refused(cell, i):
    """Each route of each cell left out: its net's columns are named."""
    rows = get(cell).layout
    drawn(cell, rows)                                            # just inside: every route there
    route = rows.routes[i]
    with pytest.raises(LasplitError, match=rf"net {route.net} at [pn]\d.* and [pn]\d.*: nothing joins them") as e:
        drawn(cell, sticks(cell, routes=rows.routes[:i] + rows.routes[i + 1:]))
    assert all(f"{r}{k}" in str(e.value) for r, k, _ in rows._terminals(route))


@each_cell()
def test_gate_that_its_contact_does_not_reach_is_refused(cell):
    """The first input's contact (the latch's F) moved two contact columns right, or from
    one side of the rows to the other: a gate column lies between."""
    rows = get(cell).layout
    a = port(cell, "input|fwd_gate")
    kind, idx, level = rows._contact(a)
    far, where = ((f"c{idx + 2} {level}", f"at c{idx + 2}") if kind not in stick.SIDES else
                  (f"{'right' if kind == 'left' else 'left'} {level}", f"on the {'right' if kind == 'left' else 'left'}"))
    gi = min(i for i in range(rows.ncols - 1) if a in (rows.gate("p", i), rows.gate("n", i)))
    with pytest.raises(LasplitError, match=rf"net {a} at g{gi} \(. row\) is joined by nothing: "
                                           rf"its contact {where} lies past gate column g\d"):
        drawn(cell, sticks(cell, gates={**rows.gates, a: far}))


# --- refusals: two routes overlapping on one track ----------------------------------------

def _two_routes(cell: str, tracks: tuple[int, int]) -> tuple:
    """Met1 routes for the first two nets with contacts in two columns or more, on tracks."""
    rows = get(cell).layout
    nets = []
    for net in [t for t in rows.p[::2] + rows.n[::2] if t != EMPTY]:
        if net not in nets and sum(t == net for t in rows.p[::2] + rows.n[::2]) >= 2:
            nets.append(net)
    out = []
    for net, t in zip(nets[:2], tracks):
        ends = " ".join(f"{r}{k}" for r in ("p", "n") for k in range(rows.ncols) if rows.net(r, k) == net)
        out.append(Route(net, "met1", t, ends))
    return tuple(out)


@each_cell()
def test_routes_overlapping_on_one_track_are_refused(cell):
    drawn(cell, sticks(cell, routes=_two_routes(cell, (3, 4))))   # just inside: tracks of their own
    a, b = _two_routes(cell, (3, 3))
    with pytest.raises(LasplitError, match=rf"routes of {a.net} \(c\d\.\.c\d\) and {b.net} \(c\d\.\.c\d\) "
                                           r"overlap on the met1 track 3"):
        drawn(cell, sticks(cell, routes=(a, b)))


# --- refusals: gate contacts closer than the poly spacing ---------------------------------

@each_cell()
def test_gate_contacts_closer_than_poly_spacing_are_refused(cell, monkeypatch):
    """Contacts packed to exactly poly.2 are drawn; the same contacts 5 nm closer than the
    rule (poly.2 taken 5 nm wider) are refused, naming the contact's column."""
    rows = get(cell).layout
    drawn(cell, rows)
    monkeypatch.setitem(grid.RULES, "poly.2", grid.RULES["poly.2"] + 5)
    with pytest.raises(LasplitError, match=r"the gate contact of \S+ \(.*(?:[cg]\d+|left|right) (mid|upper)\) is "
                                           r"210 nm from the (gate contact|gate) of \S+ \(.*\): poly.2 is 215"):
        drawn(cell, rows)


@each_cell()
def test_upper_level_5_nm_lower_is_refused(cell, monkeypatch):
    """The upper gate-contact level one grid step closer to the mid level than pad, poly.2, pad."""
    rows = get(cell).layout
    assert any(where.endswith(" upper") for where in rows.gates.values())
    monkeypatch.setitem(grid.LEVELS, "upper", grid.LEVELS["upper"] - 5)
    with pytest.raises(LasplitError, match=r"the gate contact of \S+ \(.*(?:[cg]\d+|left|right) (mid|upper)\) is "
                                           r"205 nm from the (gate contact|gate) of \S+ \((?:[cg]\d+|left|right).*\): "
                                           r"poly.2 is 210"):
        drawn(cell, rows)


# --- the description's other refusals: a case each, beside the cell as described ---------

def _of(m, role: str) -> str:
    """The port of role in cell m; of alternatives "a|b", the first role it has."""
    return port(m.name, role)


@each_cell()
@pytest.mark.parametrize("change,match", [
    (lambda r, m: {"pins": {k: v for k, v in r.pins.items() if k != _of(m, "rail_hi|fwd_gate")}},
     r"control pin (PHI|F) has no met2 track"),
    (lambda r, m: {"pins": {**r.pins, _of(m, "pass|fwd_gate"): r.pins[_of(m, "pass_b|fwd_gate_b")]}},
     r"pins (P_B and P|P and P_B|F_B and F|F and F_B) on one met2 track"),
    (lambda r, m: {"gates": {**r.gates, next(iter(r.gates)): "c0 lower"}}, r"is not 'cK LEVEL'"),
    (lambda r, m: {"gates": {**r.gates, next(iter(r.gates)): "top mid"}},
     r"is not 'cK LEVEL', 'gK LEVEL', 'left LEVEL' or 'right LEVEL'"),
    (lambda r, m: {"gates": {**r.gates, "X": "c0 mid"}}, r"a gate contact for X, which gates no column"),
    (lambda r, m: {"routes": (Route(r.p[0], "li1", "upper", "p0"),)}, r"a route joins two contacts or more"),
    (lambda r, m: {"routes": (Route(m.output, "li1", "upper", "p0 n0"),)}, r"holds .*, not Y"),
    (lambda r, m: {"routes": (Route(r.p[0], "li1", "upper", "p0 n0:met3"),)},
     r"'n0:met3' is not a contact \(p3, n1:met1, n2:met2\)"),
], ids=["pin_without_track", "two_pins_one_track", "unknown_level", "unknown_side", "contact_of_no_gate",
        "route_of_one_contact", "route_on_another_net", "drop_on_met3"])
def test_other_description_faults_are_refused(cell, change, match):
    rows, mod = get(cell).layout, get(cell)
    drawn(cell, rows)
    with pytest.raises(LasplitError, match=match):
        drawn(cell, dataclasses.replace(rows, **change(rows, mod)))


# --- met2 drops: a contact that rises on met2 in its column to its route ----------------

DROPS = [(c, i, tok) for c in CELLS for i, rt in enumerate(get(c).layout.routes)
         for tok in rt.joins.split() if tok.endswith(":met2")]
DROP_IDS = [f"{c}-{get(c).layout.routes[i].net}-{tok}" for c, i, tok in DROPS]


def _drop(cell: str, i: int, tok: str):
    """(route, row, column, the drop's met2 box, the via1 and mcon centres) as drawn."""
    rows = get(cell).layout
    rt = rows.routes[i]
    r, k = tok[0], int(tok[1:tok.index(":")])
    plan = drawn(cell, rows)
    x = rows.col_x(k)
    (box,) = [b for lay, b, n in plan.shapes if lay == "met2" and n == rt.net and b[0] < x < b[2]]
    cuts = {lay: sorted(((b[0] + b[2]) // 2, (b[1] + b[3]) // 2) for lay2, b, n in plan.shapes
                        if lay2 == lay and n == rt.net and b[0] < x < b[2])
            for lay in ("mcon", "via1")}
    return rt, r, k, box, cuts, plan


@pytest.mark.parametrize("cell,i,tok", DROPS, ids=DROP_IDS)
def test_met2_drop_stacks_in_its_column(cell, i, tok):
    """The contact's mcon and via1 one above the other in its column, on its li1 pad; met2 up
    the column to the route's track; there a via1 (and on a li1 route an mcon) on the wire;
    each met1 pad holding its cuts by m1.4/m1.5 and via1.m1/via1.m1a, met2 by via1.m2/m2a."""
    R = grid.RULES
    rows = get(cell).layout
    rt, r, k, box, cuts, plan = _drop(cell, i, tok)
    x, y = rows.col_x(k), rows._route_y(rt)
    pad = rows._pad(r, k)
    (vy,) = [cy for cx, cy in cuts["via1"] if cy != y]
    assert (x, vy) in cuts["mcon"] and pad[1] + R["mcon"] // 2 <= vy <= pad[3] - R["mcon"] // 2
    assert (x, y) in cuts["via1"] and ((x, y) in cuts["mcon"]) == (rt.layer == "li1")
    v2 = R["via1"] // 2 + R["via1.m2a"]
    assert box == (x - R["via1"] // 2 - R["via1.m2"], min(vy, y) - v2, x + R["via1"] // 2 + R["via1.m2"],
                   max(vy, y) + v2)
    assert grid.M2_BAND[0] <= box[1] and box[3] <= grid.M2_BAND[1]
    met1 = [b for lay, b, n in plan.shapes if lay == "met1" and n == rt.net]
    for cy in (vy, y):
        held = [b for b in met1 if b[0] <= x - R["via1"] // 2 - R["via1.m1"] and x + R["via1"] // 2 + R["via1.m1"] <= b[2]
                and b[1] <= cy - R["via1"] // 2 - R["via1.m1a"] and cy + R["via1"] // 2 + R["via1.m1a"] <= b[3]
                and b[1] <= cy - R["mcon"] // 2 - R["m1.5"] and cy + R["mcon"] // 2 + R["m1.5"] <= b[3]]
        assert held, (cy, met1)


DROP_CELLS = sorted({c for c, _, _ in DROPS}, key=CELLS.index)


@pytest.mark.parametrize("cell", DROP_CELLS)
def test_met2_drop_closer_than_m2_spacing_is_refused(cell, monkeypatch):
    """m2.2 taken as the cell's smallest gap between a met2 drop and a met2 pin or another
    net's drop: drawn; 5 nm wider: refused, naming the drop's column and what it comes near."""
    rows = get(cell).layout
    plan = drawn(cell, rows)
    drops = [(n, b) for lay, b, n in plan.shapes if lay == "met2"]
    others = [(f"met2 pin {n}", n, b) for n, metal, b, _ in plan.pins if metal == "met2"]
    others += [(f"met2 drop of {n}", n, b) for n, b in drops]
    gaps = [(max(stick._box_gap(b, o)), net, what) for net, b in drops for what, o_net, o in others
            if o_net != net]
    gap = min(g for g, _, _ in gaps)
    assert gap >= grid.RULES["m2.2"]
    monkeypatch.setitem(grid.RULES, "m2.2", gap)
    drawn(cell, rows)                                            # just inside: exactly at the rule
    monkeypatch.setitem(grid.RULES, "m2.2", gap + 5)
    with pytest.raises(LasplitError, match=rf"the met2 drop of (\S+) at [pn]\d+ \(c\d+\) is {gap} nm "
                                           rf"from the (met2 (pin|drop of) \S+).*: m2.2 is {gap + 5}") as e:
        drawn(cell, rows)
    m = re.search(r"drop of (\S+) at .* from the (met2 (?:pin|drop of) \S+)", str(e.value))
    assert (gap, m.group(1), m.group(2)) in gaps, str(e.value)


@pytest.mark.parametrize("cell", DROP_CELLS)
def test_met2_drop_without_room_on_its_contact_is_refused(cell, monkeypatch):
    """A drop's via1 sits as low (n row) or high (p row) as the met2 pins' band lets it,
    via1.m2a inside the band, its mcon on it. via1.m2a taken as far as the contact's li1 still
    holds that mcon, for the cell's tightest drop: drawn; 5 nm more: refused, naming it."""
    rows = get(cell).layout
    R = grid.RULES
    limits = []
    for c, i, tok in DROPS:
        if c != cell:
            continue
        rt, r, k, *_ = _drop(cell, i, tok)
        pad = rows._pad(r, k)
        if r == "n":                 # the via1 centre at the highest point the pad holds an mcon
            limit = pad[3] - R["mcon"] // 2 - grid.M2_BAND[0] - R["via1"] // 2
        else:                        # ... the lowest
            limit = grid.M2_BAND[1] - R["via1"] // 2 - (pad[1] + R["mcon"] // 2)
        limits.append((limit, f"route {rt.net}: the met2 drop at {r}{k}"))
    limit = min(lim for lim, _ in limits)
    monkeypatch.setitem(R, "via1.m2a", limit)
    drawn(cell, rows)                                            # just inside
    monkeypatch.setitem(R, "via1.m2a", limit + 5)
    with pytest.raises(LasplitError, match=r"has no room for its stack on the contact's li1") as e:
        drawn(cell, rows)
    assert any(str(e.value).startswith(what) for lim, what in limits if lim == limit), str(e.value)


# --- gate contacts past the rows on a side ("left mid", "right upper") -----------------

SIDE_CELLS = [c for c in CELLS if any(w.startswith(stick.SIDES) for w in get(c).layout.gates.values())]


def _sides(rows) -> dict:
    """side -> {level: net} of the side contacts."""
    out: dict = {}
    for net, where in rows.gates.items():
        side, level = where.split()
        if side in stick.SIDES:
            out.setdefault(side, {})[level] = net
    return out


@pytest.mark.parametrize("cell", SIDE_CELLS)
def test_side_contacts_sit_li3_from_the_outer_column(cell):
    """Just inside: each side contact's li1 exactly li.3 from the li1 of the outer diffusion
    column on its side (at mid along the poly run, li.5 in x; at upper along the column,
    li.5 in y), its pad along the run (licon.8a in x); the two levels' li1 li.3 or more
    apart, their pads and runs poly.2 or more; the drawn li1, poly and licon are these."""
    R, L = grid.RULES, grid.RULES["licon"]
    mod = get(cell)
    rows = mod.layout
    plan = rows.plan(mod)
    contacts = rows._contacts()
    cols = [k for k in range(rows.ncols) if not rows._beyond(k)]
    sides = _sides(rows)
    assert sides
    for side, levels in sides.items():
        outer = rows.col_x(cols[0] if side == "left" else cols[-1])
        for level, net in levels.items():
            c = contacts[net]
            li, pad = c["li"], c["pad"]
            gap = outer - L // 2 - li[2] if side == "left" else li[0] - (outer + L // 2)
            assert gap == R["li.3"], (net, gap)
            along = (L + 2 * R["li.5"], L) if level == "mid" else (L, L + 2 * R["li.5"])
            assert (li[2] - li[0], li[3] - li[1]) == along
            assert (pad[2] - pad[0], pad[3] - pad[1]) == (L + 2 * R["licon.8a"], L + 2 * R["licon.8"])
            assert c["y"] == grid.LEVELS[level] and not c["grow"]
            assert li in [b for lay, b, n in plan.shapes if lay == "li1" and n == net]
            assert pad in [b for lay, b, n in plan.shapes if lay == "poly" and n == net]
            assert grid.around(c["x"], c["y"], L, 0, 0) in [b for lay, b, n in plan.shapes
                                                             if lay == "licon" and n == net]
        if {"mid", "upper"} <= set(levels):
            lo, hi = contacts[levels["mid"]], contacts[levels["upper"]]
            assert hi["li"][1] - lo["li"][3] >= R["li.3"]
            assert hi["pad"][1] - lo["pad"][3] >= R["poly.2"]


def test_a_side_contact_is_drawn_on_a_gate_too():
    """Just inside, another family: the inverter's A (one gate line across both rows)
    contacted left of its rows; column 0 moves right to keep the pad poly.edge from the
    edge, as for the latch."""
    cell = "scrl_inv_1"
    rows = sticks(cell, gates={**get(cell).layout.gates, "A": "left mid"})
    plan = drawn(cell, rows)
    pad = rows._contacts()["A"]["pad"]
    assert pad[0] == grid.RULES["poly.edge"] and rows.origin() > stick.first_col()
    assert plan.sites >= get(cell).sites


@pytest.mark.parametrize("cell", SIDE_CELLS)
def test_side_contact_across_a_gate_column_is_refused(cell):
    """Each side contact moved to the other side: its run would cross the gate columns
    between; the nearest one on the way is named."""
    rows = get(cell).layout
    for side, levels in _sides(rows).items():
        other = "right" if side == "left" else "left"
        for level, net in levels.items():
            gi = [i for i in range(rows.ncols - 1) if net in (rows.gate("p", i), rows.gate("n", i))]
            between = [j for j in range(rows.ncols - 1) if (j > max(gi) if other == "right" else j < min(gi))
                       and (rows.gate("p", j) != EMPTY or rows.gate("n", j) != EMPTY)]
            assert between, (net, other)
            near = min(between) if other == "right" else max(between)
            with pytest.raises(LasplitError, match=rf"net {net} at g\d \(. row\) is joined by nothing: its "
                                                   rf"contact on the {other} lies past gate column g{near}\b"):
                drawn(cell, sticks(cell, gates={**rows.gates, net: f"{other} {level}"}))


@pytest.mark.parametrize("cell", SIDE_CELLS)
def test_two_side_contacts_on_one_level_are_refused(cell):
    """A side's upper contact put at mid beside the mid one: one pad on the other (the split
    gate's two halves would short), refused by poly.2, naming the contact and the poly it
    touches."""
    rows = get(cell).layout
    for side, levels in _sides(rows).items():
        if {"mid", "upper"} <= set(levels):
            up = levels["upper"]
            with pytest.raises(LasplitError, match=rf"the gate contact of \S+ \(.*{side} mid\) is 0 nm from "
                                                   rf"the (gate contact|gate) of \S+ \(.*\): poly.2 is"):
                drawn(cell, sticks(cell, gates={**rows.gates, up: f"{side} mid"}))


@each_cell()
def test_npc_past_the_band_is_merged_and_kept_from_the_edges(cell):
    """npc boxes that reach past the template's band are npc.2 apart or one box, each
    npc.2 / 2 from both edges (the same cell mirrored beside it keeps npc.2); a box inside
    the band that another box holds is not drawn; none is merged across the band's edge
    (a mid contact's npc inside the band beside an upper contact's past it: two boxes)."""
    mod = get(cell)
    plan = mod.layout.plan(mod)
    R = grid.RULES
    npc = [b for lay, b, _ in plan.shapes if lay == "npc"]
    past = [b for b in npc if stick.protrudes(b)]
    for i, a in enumerate(past):
        assert a[0] >= R["npc.2"] // 2 and grid.site_x(plan.sites) - a[2] >= R["npc.2"] // 2
        for b in past[i + 1:]:
            assert max(stick._box_gap(a, b)) >= R["npc.2"], (a, b)
    inside = [b for b in npc if not stick.protrudes(b)]
    assert not any(stick._inside(a, b) for a in inside for b in npc if a != b)
    assert all(not stick.protrudes(c["npc"]) or c["npc"] in past or any(stick._inside(c["npc"], b) for b in past)
               for c in mod.layout._contacts().values())


# --- a gate contact's li1 and the li1 of other nets -------------------------------------

COLUMN_CELLS = [c for c in CELLS if any(not w.startswith(stick.SIDES) for w in get(c).layout.gates.values())]


def _li1_gaps(cell: str) -> list[tuple[int, str, str]]:
    """(gap, contact net, other net) from each gate contact's li1 to the li1 the stick rows
    draw for other nets before the pins (pads, straps, wires, drops, other contacts)."""
    rows = get(cell).layout
    contacts = rows._contacts()
    li = rows._interconnect()[0] + [(n, c["li"]) for n, c in contacts.items()]
    return [(max(stick._box_gap(c["li"], b)), net, o) for net, c in contacts.items() for o, b in li if o != net]


@pytest.mark.parametrize("cell", COLUMN_CELLS)
def test_gate_contact_li1_closer_than_li3_is_refused(cell, monkeypatch):
    """li.3 taken as the cell's smallest gap from a gate contact's li1 to another net's li1
    (contacts over columns and gates stand where the columns put them): drawn; 5 nm more:
    refused, naming the contact, where it stands and the column of what it comes near.
    (A side contact stands li.3 from its column whatever li.3 is: test_side_contacts_...)"""
    rows = get(cell).layout
    gap, net, other = min(_li1_gaps(cell))
    assert gap >= grid.RULES["li.3"]
    monkeypatch.setitem(grid.RULES, "li.3", gap)
    drawn(cell, rows)
    monkeypatch.setitem(grid.RULES, "li.3", gap + 5)
    with pytest.raises(LasplitError, match=rf"the li1 of the gate contact of (\S+) \((?:[cg]\d+) (?:mid|upper)\) is "
                                           rf"{gap} nm from (the li1 of \S+ at c\d+(\.\.c\d+)?|the gate contact of \S+ "
                                           rf"\(.*\)): li.3 is {gap + 5}") as e:
        drawn(cell, rows)
    assert (gap, e.value.args[0].split("gate contact of ")[1].split()[0]) in {(g, n) for g, n, _ in _li1_gaps(cell)}


def test_gate_contact_on_a_strapped_column_is_refused(tmp_path):
    """A contact over a column whose two rows share a net, strapped on li1: a CMOS inverter
    between PHI and PHI_B (one gate column, so no other poly comes near) with A contacted
    over Y's column: 0 nm from Y's strap. Just inside: A over PHI's column."""
    sch = tmp_path / "scrl_test_1.cdl"
    sch.write_text(".subckt scrl_test_1 A PHI PHI_B VGND VNB VPB VPWR Y\n"
                   "XP Y A PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                   "XN Y A PHI_B VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n.ends\n")
    roles = {"A": "input", "PHI": "rail_hi", "PHI_B": "rail_lo", "VGND": "ground", "VNB": "pwell",
             "VPB": "nwell", "VPWR": "power", "Y": "output"}
    cell = types.SimpleNamespace(name="scrl_test_1", schematic=sch, roles=roles, ports=list(roles))
    rows = stick.Sticks(p=("PHI", "A", "Y"), n=("PHI_B", "A", "Y"), gates={"A": "c0 mid"},
                        pins={"PHI": 0, "PHI_B": 1})
    rows.plan(cell)
    with pytest.raises(LasplitError, match=r"scrl_test_1: the li1 of the gate contact of A \(c1 mid\) is 0 nm "
                                           r"from the li1 of Y at c1: li.3 is 170"):
        dataclasses.replace(rows, gates={"A": "c1 mid"}).plan(cell)
