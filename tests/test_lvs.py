"""Gate 2, LVS: each registered cell extracted by Magic against its hand schematic, judged by netgen.

netgen exits 0 whatever it finds; each damage below must fail the gate while the
intact layout and the exact schematic pass. The rails connect no device of a cell,
so the cell alone pairs them by name: the row gate (the cell between kit tap cells)
sees which rail is which by what the taps tie it to. netgen pairs a top's pins by
name, so the cell alone does not see its schematic's port order either: in the row
the cell is an instance by position in the description's port order, its signal ports
ports of the row, and a .subckt line with two ports swapped fails there. Damaged
schematics are made here from the cell's own, by an edit named by a device's or a
port's role. W and L are checked just inside netgen's kit tolerance (1 % of the two
values' mean) and just past it, each device kind, each parameter, each side.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import lvs_damage as damage
from lasplit import tech
from lasplit.cells import get, schematic
from lasplit.errors import LasplitError
from lasplit.layout import testbeds
from lasplit.signoff import extract
from lasplit.signoff.lvs import ROW_NETS, kit_devices, lvs, lvs_row, row_schematic
from lasplit.views.verilog import signals
import layout_cases as cached                   # the runs shared in a pytest run (tests/runcache.py)
from layout_cases import CELLS, cases, damaged, each_cell, port

pytestmark = pytest.mark.xdist_group("lvs")   # one xdist worker, its session fixtures


@pytest.fixture(scope="session")
def built(cell_build) -> Path:
    """Every registered cell built once (GDS, CDL, LEF) into a session folder."""
    return cell_build


@pytest.fixture(scope="module", params=CELLS)
def cell(request) -> str:
    return request.param


@pytest.fixture(scope="module")
def layout(built, cell) -> Path:
    """The LVS netlist of the intact layout."""
    return extract.lvs_netlist(extract.cell_gds(cell, built), cell, built / cell / "lvs_layout")


def check(cell: str, layout_spice: Path, schem: Path, work: Path, top: str | None = None, leaves=()):
    return lvs(layout_spice, cell, schem, top or cell, work, leaves=leaves)


# --- damaged schematics: the cell's own, one edit on a device named by its role ---------

def _devices(cell: str) -> list[list[str]]:
    return [l.split() for l in schematic(cell).read_text().splitlines() if l[:1] in "XxMm"]


def _device(cell: str, kind: str, role: str) -> str:
    """The name of the first device of kind (n, p) whose gate is a port of role; of
    alternatives "a|b", of the first role whose ports gate a device of that kind (a
    gate's input A is the latch's F for an nfet, R_B for a pfet)."""
    for r in role.split("|"):
        ports = get(cell).of(r)
        dev = next((w[0] for w in _devices(cell) if f"{kind}fet" in w[5] and w[2] in ports), None)
        if dev:
            return dev
    raise AssertionError(f"{cell}: no {kind}fet gated by a port of role {role}")


def _set(cell: str, kind: str, role: str, key: str, value: str) -> str:
    """The schematic with parameter key of that device set to value."""
    name = _device(cell, kind, role)
    return "\n".join(re.sub(rf"\b{key}=\S+", f"{key}={value}", l) if l.split()[:1] == [name] else l
                     for l in schematic(cell).read_text().splitlines()) + "\n"


def _model(cell: str, kind: str, role: str, suffix: str) -> str:
    name = _device(cell, kind, role)
    return "\n".join(re.sub(r"(sky130_fd_pr__\w+)", rf"\1{suffix}", l) if l.split()[:1] == [name] else l
                     for l in schematic(cell).read_text().splitlines()) + "\n"


def _subckt_line(cell: str, edit) -> str:
    return "\n".join(edit(l) if l.lower().startswith(".subckt") else l
                     for l in schematic(cell).read_text().splitlines()) + "\n"


def _renamed(cell: str, old: str, new: str) -> str:
    return "\n".join(l if l.startswith("*") else re.sub(rf"(?<=\s){re.escape(old)}(?=\s|$)", new, l)
                     for l in schematic(cell).read_text().splitlines()) + "\n"


def _tgate(cell: str) -> str:
    """The pass gate's two devices (the latch's forward transmission gate) replaced by a
    call of subcircuit scrl_tgate, defined nowhere."""
    mod = get(cell)
    pn, pp = _device(cell, "n", "pass|fwd_gate"), _device(cell, "p", "pass_b|fwd_gate_b")
    w = next(w for w in _devices(cell) if w[0] == pn)
    wp = next(w for w in _devices(cell) if w[0] == pp)
    inner = w[1] if w[3] == mod.output else w[3]
    lines, done = [], False
    for l in schematic(cell).read_text().splitlines():
        if l.split()[:1] in ([pn], [pp]):
            if not done:
                lines.append(f"XTG {inner} {w[2]} {wp[2]} {mod.output} "
                             f"{mod.port('pwell')} {mod.port('nwell')} scrl_tgate")
                done = True
            continue
        lines.append(l)
    return "\n".join(lines) + "\n"


# W and L around netgen's kit tolerance (the kit's netgen setup: tolerance {w 0.01} {l 0.01}
# for both devices; netgen's delta is |a - b| over the two values' mean): name ->
# (device kind, role of its gate, parameter, value). Each kind, parameter and side has
# a case just past (1.3-1.5 %, must fail) and one just inside (0.8-0.85 %, must pass).
# A role "a|b": a gate's device of role a, the latch's of role b (_device): the input's
# nfet is the latch's forward nfet (gate F), the input's pfet its reverse pfet (R_B), the
# pass gate's pfet (P_B) its forward pfet (F_B).
PROPERTY_PAST = {
    "lvs_prop_w0365": ("n", "input|fwd_gate", "w", "0.365"),     # +1.4 %
    "lvs_prop_w0355": ("n", "input|fwd_gate", "w", "0.355"),     # -1.4 %
    "lvs_prop_nl0152": ("n", "input|fwd_gate", "l", "0.152"),
    "lvs_prop_nl0148": ("n", "input|fwd_gate", "l", "0.148"),
    "lvs_prop_pw0426": ("p", "pass_b|fwd_gate_b", "w", "0.426"),
    "lvs_prop_pw0414": ("p", "pass_b|fwd_gate_b", "w", "0.414"),
    "lvs_prop_l0152": ("p", "input|rev_gate_b", "l", "0.152"),
    "lvs_prop_pl0148": ("p", "input|rev_gate_b", "l", "0.148"),
}
PROPERTY_INSIDE = {
    "lvs_prop_in_w0363": ("n", "input|fwd_gate", "w", "0.363"),  # +0.83 %
    "lvs_prop_in_w0357": ("n", "input|fwd_gate", "w", "0.357"),  # -0.84 %
    "lvs_prop_in_nl01512": ("n", "input|fwd_gate", "l", "0.1512"),
    "lvs_prop_in_nl01488": ("n", "input|fwd_gate", "l", "0.1488"),
    "lvs_prop_in_pw04235": ("p", "pass_b|fwd_gate_b", "w", "0.4235"),
    "lvs_prop_in_pw04165": ("p", "pass_b|fwd_gate_b", "w", "0.4165"),
    "lvs_prop_in_pl01512": ("p", "input|rev_gate_b", "l", "0.1512"),
    "lvs_prop_in_pl01488": ("p", "input|rev_gate_b", "l", "0.1488"),
}
NETGEN_TOLERANCE = 0.01
PROPERTY = {**PROPERTY_PAST, **PROPERTY_INSIDE}


def _swapped(cell: str, a: str, b: str) -> str:
    """The schematic with ports a and b exchanged on its .subckt line (the body unchanged)."""
    def edit(line: str) -> str:
        w = line.split()
        i, j = w.index(a), w.index(b)
        w[i], w[j] = w[j], w[i]
        return " ".join(w)
    return _subckt_line(cell, edit)


# Two ports exchanged on the .subckt line: name -> the two ports, each "role[k]" (the k-th
# port of the role, k 0 if left out), of alternatives "a|b" the first the cell has. In the
# latch: Y and AF; its two nfet gates F and R (a gate's two power-clocks); its forward
# gate's F and F_B (a gate's P and P_B); its two data AF and AR (a gate's two inputs).
SWAPS = {
    "lvs_swap_output_input": ("output", "input|fwd_data"),
    "lvs_swap_rails": ("rail_hi|fwd_gate", "rail_lo|rev_gate"),
    "lvs_swap_pass": ("pass|fwd_gate", "pass_b|fwd_gate_b"),
    "lvs_swap_inputs": ("input[0]|fwd_data", "input[1]|rev_data"),
}


def _swap_port(cell: str, spec: str) -> str | None:
    """The port of a swap's "role[k]|role[k]", or None when the cell has none of them."""
    mod = get(cell)
    for alt in spec.split("|"):
        m = re.fullmatch(r"(\w+?)(?:\[(\d+)\])?", alt)
        role, k = m.group(1), int(m.group(2) or 0)
        if k < len(mod.of(role)):
            return mod.of(role)[k]
    return None


def swap_ports(cell: str, name: str) -> tuple[str, str] | None:
    """The two ports case `name` exchanges in cell, or None when the cell lacks one."""
    got = [_swap_port(cell, spec) for spec in SWAPS[name]]
    return None if None in got else tuple(got)


SWAP_CASES = [(c, n) for c in CELLS for n in SWAPS if swap_ports(c, n)]

SCHEMATIC_DAMAGE = {
    **{n: (lambda c, k=k, r=r, p=p, v=v: _set(c, k, r, p, v)) for n, (k, r, p, v) in PROPERTY.items()},
    **{n: (lambda c, n=n: _swapped(c, *swap_ports(c, n))) for n in SWAPS},
    "lvs_bb_device": lambda c: _model(c, "n", "pass|fwd_gate", "_undefined"),
    "lvs_port_extra": lambda c: _subckt_line(c, lambda l: l + " VX"),
    "lvs_port_renamed": lambda c: _renamed(c, get(c).output, "Z"),
    "lvs_bb_subckt": _tgate,
}


def _case(cell: str, name: str, tmp_path: Path) -> Path:
    out = tmp_path / f"{name}.cdl"
    out.write_text(SCHEMATIC_DAMAGE[name](cell))
    return out


def _device_nets(cell: str) -> int:
    """The nets the schematic's devices connect (what netgen counts)."""
    return len({n for w in _devices(cell) for n in w[1:5]})


# --- the gate: intact layout against the hand schematic --------------------------

def clean_match(res) -> str:
    """The report of a passing LVS: a unique match with no property or port error."""
    assert res.ok, res.reasons
    report = res.report.read_text()
    assert "Final result: Circuits match uniquely." in report
    assert "Property errors" not in report and "port errors" not in report
    return report


def test_lvs_cell_matches_uniquely(built, cell, run_cache):
    report = clean_match(cached.lvs_cell(run_cache, cell, built))
    # the rails carry no device in this cell: they still pair, by name, as ports
    pins = re.findall(r"^(\S+)\s+\|(\S+)\s*$", report.split("Subcircuit pins:")[-1], re.M)
    assert {(a, b) for a, b in pins if a in get(cell).ports} == {(p, p) for p in get(cell).ports}


def test_extracted_lvs_netlist_has_every_port(cell, layout):
    head = next(l for l in layout.read_text().splitlines() if l.startswith(".subckt"))
    assert set(head.split()[2:]) == set(get(cell).ports)


# --- (a) a node's contacts removed, (b) an inner node cut: only LVS sees these ----

def _damaged(cell, built, tmp_path, make, *args):
    tmp_path.mkdir(parents=True, exist_ok=True)
    out = tmp_path / "damaged.gds"
    what = make(extract.cell_gds(cell, built), cell, *args, out)
    net = extract.lvs_netlist(out, cell, tmp_path / "ext")
    return what, check(cell, net, schematic(cell), tmp_path / "lvs")


def gating_ports(cell: str) -> list[str]:
    """The ports that gate a device of the schematic, in port order: a gate's inputs and
    its pass gate's P and P_B, the latch's F, F_B, R and R_B."""
    gates = {w[2] for w in _devices(cell)}
    return [p for p in get(cell).ports if p in gates]


def test_input_gate_contact_removed_fails(built, cell, tmp_path):
    """The one gate contact of each port that gates a device removed in turn: its gates
    float."""
    ports = gating_ports(cell)
    assert set(get(cell).inputs) <= set(ports) and len(ports) >= 2
    for port in ports:
        what, res = _damaged(cell, built, tmp_path / port, damage.remove_gate_contacts, port)
        assert not res.ok, what
        assert any("port" in r or "pin" in r for r in res.reasons), (port, res.reasons)


def test_inner_node_diffusion_contact_removed_fails(built, cell, tmp_path):
    what, res = _damaged(cell, built, tmp_path, damage.remove_inner_ndiff_contacts)
    assert not res.ok, what
    n = _device_nets(cell)
    assert f"nets count: layout {n + 1}, schematic {n}" in res.reasons, res.reasons


def test_inner_node_strap_cut_fails(built, cell, tmp_path):
    what, res = _damaged(cell, built, tmp_path, damage.cut_inner_strap)
    assert not res.ok, what
    n = _device_nets(cell)
    assert f"nets count: layout {n + 1}, schematic {n}" in res.reasons, res.reasons


# --- the row: kit tap | cell | kit tap, against the row's schematic -----------------

def test_row_lvs_matches_uniquely(built, cell, run_cache):
    res = cached.lvs_row(run_cache, cell, built)
    clean_match(res)
    # the row's ports are the taps' rails; the cell's rail and well ports sit on them by role
    sch = (res.report.parent / "row.spice").read_text()
    conn = next(l for l in sch.splitlines() if l.startswith("X0 ")).split()[1:-1]
    mod = get(cell)
    assert conn == [ROW_NETS.get(mod.roles[p], p) for p in mod.ports]
    assert {ROW_NETS[mod.roles[p]] for p in ("VPWR", "VPB")} == {"VPWR"}
    assert {ROW_NETS[mod.roles[p]] for p in ("VGND", "VNB")} == {"VGND"}


@pytest.mark.parametrize("case", cases("lvs_rails.toml"), ids=lambda c: c["name"])
def test_row_lvs_sees_which_rail_is_which(built, cell, case, tmp_path, run_cache):
    damaged(extract.cell_gds(cell, built), case["ops"], tmp_path / cell / f"{cell}.gds", cell)
    res = cached.lvs_row(run_cache, cell, tmp_path)
    if case["problem"]:
        assert not res.ok and any(case["problem"] in r for r in res.reasons), res.reasons
    else:
        assert res.ok, res.reasons


# --- the row sees the schematic's port order: the cell by position, its signal ports out ---

def test_row_brings_out_every_signal_port_in_the_views_order(built, cell, run_cache):
    """The row's ports are the taps' rails and the cell's signal ports (the Verilog
    model's, in its order); the cell's instance lists nets by position in Cell.ports."""
    res = cached.lvs_row(run_cache, cell, built)
    clean_match(res)
    sch = (res.report.parent / "row.spice").read_text()
    head = next(l for l in sch.splitlines() if l.startswith(".subckt tb_row_")).split()[2:]
    assert head[2:] == signals(cell) == [p for p in get(cell).ports if get(cell).roles[p] not in ROW_NETS]
    lay = next(l for l in (res.report.parent / f"tb_row_{cell}.lvs.spice").read_text().splitlines()
               if l.startswith(".subckt tb_row_")).split()[2:]
    assert sorted(lay) == sorted(head)


@pytest.mark.parametrize("cell,name", SWAP_CASES, ids=[f"{c}-{n}" for c, n in SWAP_CASES])
def test_row_lvs_fails_a_schematic_with_two_ports_swapped(built, cell, name, tmp_path):
    """A .subckt line with two ports exchanged: the row wires the other port's net to each
    and netgen's pin table pairs them crosswise ("A |Y **Mismatch**"). The row takes its
    order from the cell description, never from the schematic it reads, so the same swap
    made in schematics/CELL.cdl itself fails alike."""
    a, b = swap_ports(cell, name)
    res = lvs_row(cell, built, schematic=_case(cell, name, tmp_path), workdir=tmp_path / "row")
    assert not res.ok
    report = res.report.read_text()
    assert "Final result: Top level cell failed pin matching." in report
    pins = next(r for r in res.reasons if r.startswith("pin mismatches: "))
    assert {f"layout {a} / schematic {b}", f"layout {b} / schematic {a}"} <= set(
        pins.removeprefix("pin mismatches: ").split("; ")), res.reasons


def test_row_lvs_without_a_label_for_a_port_fails(built, cell, tmp_path):
    """The row's layout made without the label of one signal port (each in turn): the
    port is an inner node there, and the row fails naming it."""
    gds = extract.cell_gds(cell, built)
    for port in signals(cell):
        work = tmp_path / port
        row, top = testbeds.tap_sandwich(gds, cell, work / "row.gds", ports=True,
                                         signals=[p for p in signals(cell) if p != port])
        net = extract.lvs_netlist(row, top, work)
        res = lvs(net, top, row_schematic(cell, top, work / "row.spice"), top, work,
                  leaves=[schematic(cell)])
        assert not res.ok, port
        assert any(r.startswith("pin mismatches") and f"/ schematic {port}" in r
                   for r in res.reasons), (port, res.reasons)


def test_row_lvs_fails_when_the_cell_lost_a_label(built, cell, tmp_path):
    """The cell's own label of its output removed: the row (its labels are the cell's)
    has no such port either."""
    out = get(cell).output
    bad = tmp_path / "bad" / cell / f"{cell}.gds"
    bad.parent.mkdir(parents=True)
    damage.remove_label(extract.cell_gds(cell, built), cell, out, bad)
    res = lvs_row(cell, tmp_path / "bad")
    assert not res.ok
    assert any(r.startswith("pin mismatches") and f"/ schematic {out}" in r for r in res.reasons), res.reasons


def test_row_lvs_fails_a_short_subckt_line(built, cell, tmp_path):
    """The schematic's .subckt line without its output: the row's instance has one net too many."""
    out = get(cell).output
    sch = tmp_path / "short.cdl"
    sch.write_text(_subckt_line(cell, lambda l: " ".join(w for w in l.split() if w != out)))
    res = lvs_row(cell, built, schematic=sch, workdir=tmp_path / "row")
    assert not res.ok
    assert any("port errors" in r for r in res.reasons), res.reasons


def test_row_lvs_refuses_a_missing_schematic(built, cell, tmp_path):
    with pytest.raises(LasplitError, match="netlist missing"):
        lvs_row(cell, built, schematic=tmp_path / "none.cdl", workdir=tmp_path / "row")


# --- (c) property, (d) black box, (e) port: damaged schematics ---------------------

def _body(text: str) -> list[str]:
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")]


_LINES = {**{n: 2 for n in PROPERTY}, **{n: 2 for n in SWAPS}, "lvs_bb_device": 2,
          "lvs_port_extra": 2, "lvs_port_renamed": None, "lvs_bb_subckt": 3}
CASE_TABLE = [(c, n) for c in CELLS for n in SCHEMATIC_DAMAGE if n not in SWAPS] + SWAP_CASES


def _lines(cell: str, name: str) -> int:
    """The lines a case changes, old and new: a renamed output changes the .subckt line and
    every device line on the output (3 in a gate, 5 in the latch)."""
    if name == "lvs_port_renamed":
        return 2 * sum(1 for l in _body(schematic(cell).read_text()) if get(cell).output in l.split())
    return _LINES[name]


def test_case_table_names_every_case():
    assert set(_LINES) == set(SCHEMATIC_DAMAGE)
    assert {n for _, n in CASE_TABLE} == set(SCHEMATIC_DAMAGE)


@pytest.mark.parametrize("cell,name", CASE_TABLE, ids=[f"{c}-{n}" for c, n in CASE_TABLE])
def test_cases_differ_from_the_schematic_as_described(cell, name):
    """Each damaged schematic is the hand schematic with its one change (no stale case)."""
    text = schematic(cell).read_text()
    a, b = _body(text), _body(SCHEMATIC_DAMAGE[name](cell))
    assert len(set(a) ^ set(b)) == _lines(cell, name), set(a) ^ set(b)
    if name in PROPERTY:               # the one device, its one parameter, at the value named
        kind, role, key, value = PROPERTY[name]
        dev = _device(cell, kind, role)
        (new,) = [l for l in set(b) - set(a)]
        assert new.split()[0] == dev and f" {key}={value}" in f" {new}", new
    if name in SWAPS:                  # the .subckt line, the two ports exchanged, nothing else
        x, y = swap_ports(cell, name)
        old, new = (next(l.split() for l in t if l.lower().startswith(".subckt")) for t in (a, b))
        assert [i for i, (u, v) in enumerate(zip(old, new)) if u != v] == sorted([old.index(x), old.index(y)])
        assert new[old.index(x)] == y and new[old.index(y)] == x


def test_swap_cases_cover_every_pair_the_cells_have():
    """Each swap applies to every cell that has both its ports; two inputs exist in some cell."""
    for c in CELLS:
        mod = get(c)
        want = {"lvs_swap_output_input", "lvs_swap_rails", "lvs_swap_pass"}
        want |= {"lvs_swap_inputs"} if len(mod.inputs) > 1 or mod.of("rev_data") else set()
        assert {n for cc, n in SWAP_CASES if cc == c} == want, c
    assert any(n == "lvs_swap_inputs" for _, n in SWAP_CASES)


def _delta(cell: str, name: str) -> float:
    """netgen's relative difference of the case's value from the hand schematic's."""
    kind, role, key, value = PROPERTY[name]
    dev = _device(cell, kind, role)
    line = next(w for w in _devices(cell) if w[0] == dev)
    drawn = float(next(x.split("=")[1] for x in line if x.startswith(f"{key}=")))
    return (float(value) - drawn) / ((float(value) + drawn) / 2)


def test_property_cases_lie_on_each_side_of_the_tolerance(cell):
    """Just past: 1.3-1.5 % off; just inside: 0.75-0.9 %; each of nfet and pfet, W and L,
    up and down, in both sets (none of the 8 missing from either)."""
    for table, lo, hi in ((PROPERTY_PAST, 0.013, 0.015), (PROPERTY_INSIDE, 0.0075, 0.009)):
        seen = set()
        for name, (kind, _, key, _) in table.items():
            d = _delta(cell, name)
            assert lo <= abs(d) <= hi, (name, d)
            seen.add((kind, key, d > 0))
        assert seen == {(k, p, up) for k in "np" for p in "wl" for up in (True, False)}, seen
    assert all(abs(_delta(cell, n)) > NETGEN_TOLERANCE for n in PROPERTY_PAST)
    assert all(abs(_delta(cell, n)) < NETGEN_TOLERANCE for n in PROPERTY_INSIDE)


@pytest.mark.parametrize("name", list(PROPERTY_PAST))
def test_property_error_just_past_fails(cell, layout, tmp_path, name):
    """W or L 1.3-1.5 % off (netgen's kit tolerance is 1 %), each device kind, parameter, side."""
    kind, role, key, value = PROPERTY_PAST[name]
    res = check(cell, layout, _case(cell, name, tmp_path), tmp_path)
    assert not res.ok
    assert any(r.startswith("property errors") and f" {key} " in r and f"schematic {value} " in r
               for r in res.reasons), res.reasons


@pytest.mark.parametrize("name", list(PROPERTY_INSIDE))
def test_property_just_inside_passes(cell, layout, tmp_path, name):
    """W or L 0.8-0.85 % off: inside netgen's 1 %, each device kind, parameter, side."""
    res = check(cell, layout, _case(cell, name, tmp_path), tmp_path)
    assert res.ok, res.reasons
    assert "Property errors" not in res.report.read_text()


def test_exact_schematic_just_inside_passes(cell, layout, tmp_path):
    res = check(cell, layout, schematic(cell), tmp_path)
    assert res.ok, res.reasons


def test_undefined_device_is_a_black_box(cell, layout, tmp_path):
    res = check(cell, layout, _case(cell, "lvs_bb_device", tmp_path), tmp_path)
    assert not res.ok
    assert any("black box" in r and "special_nfet_01v8_undefined" in r for r in res.reasons), res.reasons


def test_missing_subcircuit_is_a_black_box(cell, layout, tmp_path):
    res = check(cell, layout, _case(cell, "lvs_bb_subckt", tmp_path), tmp_path)
    assert not res.ok
    assert any("black box" in r and "scrl_tgate" in r for r in res.reasons), res.reasons


def test_extra_port_fails(cell, layout, tmp_path):
    res = check(cell, layout, _case(cell, "lvs_port_extra", tmp_path), tmp_path)
    assert not res.ok
    assert any("VX" in r for r in res.reasons), res.reasons


def test_renamed_port_fails(cell, layout, tmp_path):
    res = check(cell, layout, _case(cell, "lvs_port_renamed", tmp_path), tmp_path)
    assert not res.ok
    assert any("port" in r for r in res.reasons), res.reasons


# --- hierarchy: leaf SPICE on the schematic side (as the routed block uses it) -----

def _chain(cell: str, ports: list[str]) -> str:
    """Two instances of cell in a chain (X0's output is X1's first input, the latch's AF),
    pins in `ports`' order."""
    mod = get(cell)
    a, y = port(cell, "input|fwd_data"), mod.output
    inst = []
    for i, (ai, yi) in enumerate(((a, "MID"), ("MID", y))):
        conn = {**{p: p for p in ports}, a: ai, y: yi}
        inst.append(f"X{i} " + " ".join(conn[p] for p in ports) + f" {cell}")
    return f".subckt lvs_block {' '.join(mod.ports)}\n" + "\n".join(inst) + "\n.ends\n"


def _schematic_block(cell: str, tmp_path: Path) -> Path:
    """The block's schematic, the leaf cell not defined in it (passed as a leaf, or not)."""
    out = tmp_path / "lvs_block.spice"
    out.write_text(f"* lvs_block: two {cell} in a chain; {cell} is read from a leaf file\n"
                   + _chain(cell, get(cell).ports))
    return out


def _layout_block(cell: str, layout: Path, tmp_path: Path) -> Path:
    """The block over the extracted cell, pins in Magic's order."""
    text = layout.read_text()
    ports = next(l for l in text.splitlines() if l.startswith(f".subckt {cell} ")).split()[2:]
    out = tmp_path / "block_layout.spice"
    out.write_text(text + _chain(cell, ports))
    return out


def test_block_with_leaf_spice_passes(cell, layout, tmp_path):
    res = lvs(_layout_block(cell, layout, tmp_path), "lvs_block", _schematic_block(cell, tmp_path),
              "lvs_block", tmp_path, leaves=[schematic(cell)])
    assert res.ok, res.reasons


def test_block_without_leaf_spice_fails(cell, layout, tmp_path):
    res = lvs(_layout_block(cell, layout, tmp_path), "lvs_block", _schematic_block(cell, tmp_path),
              "lvs_block", tmp_path)
    assert not res.ok
    assert any("black box" in r and cell in r for r in res.reasons), res.reasons


@each_cell()
def test_black_boxes_on_both_sides_fail_although_netgen_matches(cell, tmp_path):
    """netgen pairs two undefined cells by their pins and calls it a unique match."""
    sch = _schematic_block(cell, tmp_path)
    copy = tmp_path / "block_layout.spice"
    copy.write_text(sch.read_text())
    res = lvs(copy, "lvs_block", sch, "lvs_block", tmp_path)
    assert "Final result: Circuits match uniquely." in res.report.read_text()
    assert not res.ok
    assert any("black box" in r and cell in r for r in res.reasons), res.reasons


# --- the kit reference and bad input --------------------------------------------

@pytest.mark.parametrize("kit", sorted({get(c).kit for c in CELLS}))
def test_kit_inv_extracted_matches_kit_spice(kit, tmp_path):
    """Each registered cell's kit counterpart, extracted from the kit GDS, against the kit SPICE."""
    gds = extract.kit_cell_netlist(kit, tmp_path).parent / f"{kit}.gds"
    net = extract.lvs_netlist(gds, kit, tmp_path / "lvs")
    res = lvs(net, kit, tech.ref_file("spice", "spice"), kit, tmp_path / "lvs")
    assert res.ok, res.reasons


def test_forward_reference_in_leaf_spice_is_no_black_box(tmp_path):
    """The kit SPICE calls nand2_2 before defining it: netgen says 'undefined', wrongly."""
    name = "sky130_fd_sc_hd__nand2_2"
    gds = extract.kit_cell_netlist(name, tmp_path).parent / f"{name}.gds"
    cell = extract.lvs_netlist(gds, name, tmp_path / "lvs")
    ports = next(l for l in cell.read_text().splitlines() if l.startswith(f".subckt {name} ")).split()[2:]
    top = ".subckt lvs_nand X0 X1 X2 X3 X4 X5 X6\nXU " + " ".join(
        f"X{extract.kit_ports(name).index(p)}" for p in ports) + f" {name}\n.ends\n"
    lay = tmp_path / "lay.spice"
    lay.write_text(cell.read_text() + top)
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt lvs_nand X0 X1 X2 X3 X4 X5 X6\nXU X0 X1 X2 X3 X4 X5 X6 " + name + "\n.ends\n")
    res = lvs(lay, "lvs_nand", sch, "lvs_nand", tmp_path / "lvs", leaves=[tech.ref_file("spice", "spice")])
    assert "Call to undefined subcircuit " + name in (tmp_path / "lvs" / "lvs.log").read_text()
    assert res.ok, res.reasons


def test_kit_devices_come_from_the_netgen_setup():
    devs = kit_devices()
    assert {"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__nfet_01v8"} <= devs
    assert not set(CELLS) & devs


def test_missing_top_is_refused(cell, layout, tmp_path):
    with pytest.raises(LasplitError, match="defines no cell 'nope'"):
        lvs(layout, cell, schematic(cell), "nope", tmp_path)
    with pytest.raises(LasplitError, match="netlist missing"):
        lvs(tmp_path / "none.spice", cell, schematic(cell), cell, tmp_path)
