"""Liberty attributes the kit's Liberty carries, in ours (lib/lasplit_CORNER.lib), for every
registered cell at every corner; and what a kit cell may take from a lasplit output.

Each rule is read from the kit's own Liberty of the corner, on the cell's kit counterpart
(lasplit/cells/CELL.py `kit`), and ours must follow it with the same attribute names and
forms:
- cell_footprint: the kit's is its cell name without the drive (sky130_fd_sc_hd__inv);
  ours is ours without the drive (scrl_inv), never a kit footprint (a resizer may swap
  cells of one footprint).
- related_bias_pin on the pg_pins: the kit's primary_power names its nwell pin, its
  primary_ground its pwell pin; ours the same.
- power_down_function of the output: the kit's text, itself.
- max_transition on every signal pin: the kit's inputs carry its library's limit
  (default_max_transition, 1.5 ns at every corner, though its ss index runs to 5 ns),
  its outputs about the same (within 1 %: the transition reached at max_capacitance).
  Ours: the inputs the library's limit, the largest ramp characterized (200 ns); Y that
  or the largest transition its tables hold, the larger (Y follows PHI's ramp: the
  tables alone stop 0.07 ns short of a 200 ns ramp, and OpenSTA then flags every node
  run at that ramp).
Beside them, what the kit's Liberty does not say and ours must: every cell dont_use
(synthesis never infers one: tests/test_synth.py); an SCRL gate's Y inout with
three_state naming the pass pin (two drivers on one node); the latch's Y an output
without three_state (its own two gates drive it, and its reverse gate's release is the
R -> Y three_state arcs: a three_state attribute makes OpenSTA time F as data,
lasplit.views.liberty_latch).
OpenSTA reads every corner without a warning (a library whose dont_use is no boolean
warns, and fails the same check).

What Y may drive: OpenSTA reports a max_transition violation where a lasplit Y drives a
kit flop's D directly (the kit's limit 1.5 ns against Y's slew, about the PHI ramp);
the same Y into a lasplit input is within its limit.

The load index (lasplit.sim.characterize.LOADS_FF, index_2 of every delay, transition
and energy table): the spec's waveform.load_ff with the project's one point below it
(LOAD_BELOW_SPEC_FF), ascending, in every corner's library; and that point lies at or
below the least capacitance (capacitance, rise_ or fall_capacitance) of every lasplit
input at every corner: an SCRL node drives one input at least, so a node of one reader
and no wire lies within the index. (The routed block's nodes: tests/test_block.py.)
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.sim import characterize as ch
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
CELLS = names()
CORNERS = spec()["signoff"]["liberty_corners"]
CELL_CORNERS = [(cell, c) for cell in CELLS for c in CORNERS]
GATES = [cell for cell in CELLS if get(cell).family == "scrl_gate"]
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")
KIT_FLOP = f"{tech.REF_LIB}__dfxtp_1"


def kit_path(c: str) -> Path:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner(c)['kit_liberty']}.lib")


def ours_path(c: str) -> Path:
    path = LIB / f"{lv.library_name(c)}.lib"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner {c}`"
    return path


def cell_text(text: str, cell: str) -> str:
    """A library text of the header and one cell (the kit's Liberty is large)."""
    m = re.search(rf'\bcell\s*\(\s*"{re.escape(cell)}"\s*\)\s*\{{', text)
    assert m, f"no cell {cell}"
    depth, k = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return text[:text.index("cell (")] + text[m.start():k + 1] + "\n}\n"


_KIT: dict = {}


def kit_cell(c: str, cell: str) -> lv.Group:
    if (c, cell) not in _KIT:
        _KIT[(c, cell)] = lv.parse(cell_text(kit_path(c).read_text(), cell)).one("cell", cell)
    return _KIT[(c, cell)]


def pins(cell: lv.Group) -> dict[str, lv.Group]:
    return {p.args[0]: p for p in cell.find("pin")}


def transition_table_max(pin: lv.Group) -> float:
    return max(max(t.floats("values")) for g in pin.find("timing") for t in g.groups
               if t.kind in ("rise_transition", "fall_transition"))


def _num(x) -> float:
    return float(x)


# The rules, read from the kit ---------------------------------------------------------

def kit_limit(c: str) -> float:
    m = re.search(r"default_max_transition : ([\d.]+);", kit_path(c).read_text()[:20000])
    return float(m.group(1))


def kit_rules(c: str, cell: str) -> dict:
    """What the kit counterpart of `cell` carries, as rules (each checked on the kit)."""
    k = kit_cell(c, get(cell).kit)
    limit = kit_limit(c)
    kp = pins(k)
    out = [p for p in kp.values() if p.attr("direction") == "output"]
    ins = [p for p in kp.values() if p.attr("direction") == "input"]
    pg = {g.args[0]: g for g in k.find("pg_pin")}
    bias = {g.attr("pg_type"): pg[g.attr("related_bias_pin")].attr("pg_type")
            for g in pg.values() if "related_bias_pin" in g.attrs}
    rules = {
        "footprint": k.attr("cell_footprint") == re.sub(r"_[0-9]+$", "", k.args[0]),
        "bias": bias,
        "power_down_function": {p.attr("power_down_function") for p in out},
        "input max_transition": {_num(p.attr("max_transition")) for p in ins} == {limit},
        "output max_transition": all(abs(_num(p.attr("max_transition")) - limit) <= 0.01 * limit
                                     for p in out),
        "max_transition on every signal pin": all("max_transition" in p.attrs for p in kp.values()),
    }
    return rules


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_kit_rules_as_read(cell, c):
    r = kit_rules(c, cell)
    assert r["footprint"] and r["input max_transition"] and r["output max_transition"], r
    assert r["max_transition on every signal pin"], r
    assert r["bias"] == {"primary_power": "nwell", "primary_ground": "pwell"}, r
    assert r["power_down_function"] == {"(!VPWR + VGND)"}, r


# Ours against them ----------------------------------------------------------------------

def y_form(cell: str) -> tuple[str, str | None]:
    """(direction, three_state) of Y by the cell's family: a gate's inout, released while
    its pass gate is off; the latch's an output without three_state."""
    mod = get(cell)
    if mod.family == "scrl_gate":
        return "inout", f"(!{mod.port('pass')})"
    return "output", None


def attribute_problems(lib: lv.Group, c: str, cell: str) -> list[str]:
    """What our cell lacks or holds otherwise than the kit's rules (and our own guards)."""
    mod = get(cell)
    rules = kit_rules(c, cell)
    bad = []
    try:
        ours = lib.one("cell", cell)
    except Exception as e:                                  # noqa: BLE001
        return [str(e)]
    fp = ours.attrs.get("cell_footprint", [None])[0]
    if fp != re.sub(r"_[0-9]+$", "", cell):
        bad.append(f"cell_footprint {fp!r}, not {re.sub(r'_[0-9]+$', '', cell)!r}")
    if fp == kit_cell(c, mod.kit).attr("cell_footprint"):
        bad.append("cell_footprint is the kit counterpart's")
    if ours.attrs.get("dont_use") != ["true"]:
        bad.append(f"dont_use {ours.attrs.get('dont_use')}, not true")
    pg = {g.args[0]: g for g in ours.find("pg_pin")}
    got_bias = {}
    for g in pg.values():
        if "related_bias_pin" in g.attrs:
            b = g.attr("related_bias_pin")
            got_bias[g.attr("pg_type")] = pg[b].attr("pg_type") if b in pg else f"no pg_pin {b}"
    if got_bias != rules["bias"]:
        bad.append(f"related_bias_pin by pg_type {got_bias}, the kit's {rules['bias']}")
    op = pins(ours)
    y = op.get(mod.output)
    if y is None:
        return bad + [f"no pin {mod.output}"]
    if {y.attrs.get("power_down_function", [None])[0]} != rules["power_down_function"]:
        bad.append(f"{mod.output} power_down_function {y.attrs.get('power_down_function')}, "
                   f"the kit's {rules['power_down_function']}")
    direction, three_state = y_form(cell)
    if y.attrs.get("direction") != [direction]:
        bad.append(f"{mod.output} direction {y.attrs.get('direction')}, not {direction}")
    if y.attrs.get("three_state", [None]) != [three_state]:
        bad.append(f"{mod.output} three_state {y.attrs.get('three_state')}, not {three_state}")
    ramps = lib.one("lu_table_template", "scrl_delay").floats("index_1")
    limit = _num(lib.attr("default_max_transition"))
    if limit != max(ramps):
        bad.append(f"default_max_transition {limit:g}, not the largest ramp {max(ramps):g}")
    for name, p in op.items():
        if "max_transition" not in p.attrs:
            bad.append(f"{name} has no max_transition")
            continue
        got = _num(p.attr("max_transition"))
        want = limit if name != mod.output else max(limit, transition_table_max(p))
        if abs(got - want) > 1e-9 * want:
            bad.append(f"{name} max_transition {got:g}, not {want:g}")
    return bad


@pytest.fixture(scope="module")
def texts() -> dict[str, str]:
    return {c: ours_path(c).read_text() for c in CORNERS}


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_every_cell_carries_the_kits_attributes(cell, c, texts):
    lib = lv.parse(texts[c])
    assert attribute_problems(lib, c, cell) == []
    y = pins(lib.one("cell", cell))[get(cell).output]
    print(f"\n{cell} {c}: footprint {lib.one('cell', cell).attr('cell_footprint')}, "
          f"{get(cell).output} max_transition {y.attr('max_transition')} (tables up to "
          f"{transition_table_max(y):.4f})")


def in_cell(text: str, cell: str, old: str, new: str, count: int = 1) -> str:
    start = text.index(f'cell ("{cell}")')
    end = text.find('    cell ("', start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]
    assert old in body, old
    return text[:start] + body.replace(old, new, count) + text[end:]


def _y(cell):
    return get(cell).output


DAMAGES = {
    "footprint the kit's": lambda t, cell: re.sub(
        r'(cell \("' + cell + r'"\).*?cell_footprint : ")[^"]*', lambda m: m.group(1) + re.sub(
            r"_[0-9]+$", "", get(cell).kit), t, count=1, flags=re.S),
    "dont_use dropped": lambda t, cell: in_cell(t, cell, "        dont_use : true;\n", ""),
    "bias pins swapped": lambda t, cell: in_cell(in_cell(
        t, cell, 'related_bias_pin : "VNB"', 'related_bias_pin : "XX"'),
        cell, 'related_bias_pin : "VPB"', 'related_bias_pin : "VNB"').replace(
        'related_bias_pin : "XX"', 'related_bias_pin : "VPB"'),
    "power_down_function dropped": lambda t, cell: re.sub(
        r'(cell \("' + cell + r'"\).*?)\n\s*power_down_function : "[^"]*";', r"\1", t, count=1,
        flags=re.S),
    "Y an output": lambda t, cell: in_cell(t, cell, 'direction : "inout"', 'direction : "output"'),
    "three_state on P_B": lambda t, cell: in_cell(t, cell, 'three_state : "(!P)"',
                                                  'three_state : "(!P_B)"'),
    "the latch's Y an inout": lambda t, cell: in_cell(t, cell, 'direction : "output"',
                                                      'direction : "inout"'),
    "a three_state on the latch's Y": lambda t, cell: in_cell(
        t, cell, 'function : "IQ";', 'function : "IQ";\n            three_state : "(!R)";'),
    "an input's max_transition halved": lambda t, cell: in_cell(
        t, cell, "max_transition : 200.0;", "max_transition : 100.0;"),
    "Y's max_transition the tables' only": lambda t, cell: re.sub(
        r'(cell \("' + cell + r'"\).*?max_capacitance : [\d.]+;\n\s*max_transition : )[\d.]+;',
        lambda m: m.group(1) + "199.0;", t, count=1, flags=re.S),
}


# the damages that apply to one family only (the form of Y)
FAMILY_DAMAGES = {"Y an output": "scrl_gate", "three_state on P_B": "scrl_gate",
                  "the latch's Y an inout": "scrl_latch", "a three_state on the latch's Y": "scrl_latch"}


@pytest.mark.parametrize("cell,damage", [(cell, d) for cell in CELLS for d in DAMAGES
                                         if FAMILY_DAMAGES.get(d, get(cell).family) == get(cell).family])
def test_damaged_attributes_are_caught(cell, damage, texts):
    c = "tt"
    bad = DAMAGES[damage](texts[c], cell)
    assert bad != texts[c], damage
    assert attribute_problems(lv.parse(bad), c, cell), damage


# OpenSTA --------------------------------------------------------------------------------

def sta(script: str, work: Path, name: str) -> subprocess.CompletedProcess:
    (work / f"{name}.tcl").write_text(script)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=work,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def read_warnings(lib: Path, work: Path) -> tuple[list[str], str]:
    proc = sta(f"read_liberty {lib}\nputs LASPLIT-DONE\n", work, "read")
    assert proc.returncode == 0 and "LASPLIT-DONE" in proc.stdout, proc.stdout
    return [x for x in proc.stdout.splitlines() if re.match(r"^(Warning|Error)", x)], proc.stdout


@pytest.mark.parametrize("c", CORNERS)
def test_opensta_reads_without_a_warning(c, tmp_path):
    warnings, log = read_warnings(ours_path(c), tmp_path)
    assert warnings == [], log
    bad = tmp_path / "bad.lib"
    bad.write_text(ours_path(c).read_text().replace("dont_use : true", "dont_use : maybe", 1))
    warnings, log = read_warnings(bad, tmp_path)
    assert warnings, log


FLOP_TOP = """module flop_top (a, p, p_b, phi, phi_b, clk, q, y);
  input a, p, p_b, phi, phi_b, clk;
  output q, y;
  wire n1;
  {cell} u1 ({u1});
  {flop} ff (.D(n1), .CLK(clk), .Q(q));
  scrl_inv_1 u2 (.A(n1), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(y));
endmodule
"""


def flop_top(cell: str) -> str:
    """u1 (the cell, its inputs on port a) -> n1 -> a kit flop's D and a lasplit inverter's A."""
    mod = get(cell)
    conns = [f".{p}(a)" for p in mod.inputs] + [f".{mod.port(r)}({n})" for r, n in (
        ("pass", "p"), ("pass_b", "p_b"), ("rail_hi", "phi"), ("rail_lo", "phi_b"))]
    conns.append(f".{mod.output}(n1)")
    return FLOP_TOP.format(cell=cell, u1=", ".join(conns), flop=KIT_FLOP)


RAMP = float(spec()["signoff"]["model_check_ramps_ns"][0])


@pytest.mark.parametrize("cell", GATES)
def test_a_kit_flop_takes_no_lasplit_output(cell, tmp_path):
    """Y -> kit dfxtp D: OpenSTA reports D's max_transition (the kit's 1.5 ns) violated;
    Y -> a lasplit input: within its limit."""
    (tmp_path / "flop_top.v").write_text(flop_top(cell))
    period = 8 * RAMP
    proc = sta(f"read_liberty {ours_path('tt')}\nread_liberty {kit_path('tt')}\n"
               f"read_verilog {tmp_path / 'flop_top.v'}\nlink_design flop_top\n"
               f"create_clock -name phi -period {period:g} -waveform {{{RAMP:g} {4 * RAMP:g}}} "
               "[get_ports phi]\n"
               f"create_clock -name clk -period {period:g} [get_ports clk]\n"
               f"set_clock_transition {RAMP:g} [get_clocks phi]\n"
               f"set_input_delay 0 -clock phi [get_ports a]\nset_input_transition {RAMP:g} [get_ports a]\n"
               "report_check_types -max_slew -violators -digits 3\n"
               "foreach p {ff/D u2/A u1/Y} { report_slews [get_pins $p] }\nputs LASPLIT-DONE\n",
               tmp_path, "flop")
    log = proc.stdout
    assert proc.returncode == 0 and "LASPLIT-DONE" in log, log
    viol = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r"^(\S+)\s+([\d.]+)\s+([\d.]+)\s+-[\d.]+ \(VIOLATED\)", log, re.M)}
    print(f"\n{cell} Y at a {RAMP:g} ns PHI ramp: {viol}\n" + log[log.find("ff/D ^"):])
    assert set(viol) == {"ff/D"}, log
    limit = _num(pins(kit_cell("tt", KIT_FLOP))["D"].attr("max_transition"))
    assert viol["ff/D"][0] == pytest.approx(limit) and viol["ff/D"][1] > 10 * limit, viol


# The load index ---------------------------------------------------------------------

SPEC_LOADS = spec()["waveform"]["load_ff"]


def test_load_index_is_the_specs_and_one_point_below():
    """LOADS_FF is the spec's load_ff (read here from the spec) with LOAD_BELOW_SPEC_FF
    before it, strictly ascending, the added point positive and below the spec's first."""
    pts = [float(c) for c in SPEC_LOADS]
    assert ch.LOADS_FF == [ch.LOAD_BELOW_SPEC_FF] + pts
    assert all(a < b for a, b in zip(ch.LOADS_FF, ch.LOADS_FF[1:])), ch.LOADS_FF
    assert 0 < ch.LOAD_BELOW_SPEC_FF < pts[0]
    assert ch.load_index(SPEC_LOADS, ch.LOAD_BELOW_SPEC_FF) == ch.LOADS_FF


@pytest.mark.parametrize("pts,below,ok", [
    (SPEC_LOADS, SPEC_LOADS[0] * (1 - 1e-6), True),   # just below the spec's first point
    (SPEC_LOADS, SPEC_LOADS[0], False),               # on it
    (SPEC_LOADS, SPEC_LOADS[0] * (1 + 1e-6), False),  # just above it
    (SPEC_LOADS, 1e-6, True),                         # just above 0
    (SPEC_LOADS, 0.0, False),
    (SPEC_LOADS, -0.5, False),
    ([5, 2, 10, 20], 0.5, False),                     # the spec's points out of order
    ([2, 2, 10, 20], 0.5, False),                     # ... or one twice
    ([], 0.5, False),                                 # removed
    (["x", 5, 10, 20], 0.5, False),                   # garbled
    (SPEC_LOADS, "nan", False),
    (SPEC_LOADS, None, False)])
def test_load_index_just_past(pts, below, ok):
    if ok:
        assert ch.load_index(pts, below) == [float(below)] + [float(c) for c in pts]
    else:
        with pytest.raises(LasplitError, match="load index"):
            ch.load_index(pts, below)


@pytest.mark.parametrize("c", CORNERS)
def test_every_table_carries_the_load_index(c):
    """The delay and energy templates and every table of Y (arcs and internal_power) of
    every cell have index_2 = LOADS_FF (pF)."""
    lib = lv.read(ours_path(c))
    want = [x * 1e-3 for x in ch.LOADS_FF]
    got = {"lu_table_template scrl_delay": lib.one("lu_table_template", "scrl_delay"),
           "power_lut_template scrl_energy": lib.one("power_lut_template", "scrl_energy")}
    for cell in CELLS:
        y = lib.one("cell", cell).one("pin", get(cell).output)
        for k, g in enumerate(y.find("timing")):
            for tab in g.groups:
                got[f"{cell} timing {k} {tab.kind}"] = tab
        for tab in y.one("internal_power").groups:
            got[f"{cell} internal_power {tab.kind}"] = tab
    bad = {k: g.floats("index_2") for k, g in got.items()
           if len(g.floats("index_2")) != len(want)
           or any(abs(a - b) > 1e-12 for a, b in zip(g.floats("index_2"), want))}
    assert len(got) > 2 and bad == {}, (want, bad)


def signal_inputs(cell: str) -> list[str]:
    """The cell's inputs an SCRL node drives: its signal pins of direction INPUT
    (lasplit.roles: a gate's A, B, ...; the latch's AF and AR)."""
    from lasplit.roles import ROLE
    mod = get(cell)
    return [p for p in mod.ports if ROLE[mod.roles[p]].kind == "signal"
            and ROLE[mod.roles[p]].direction == "INPUT"]


def input_caps_ff(lib: lv.Group, cell: str) -> dict[str, float]:
    """fF of every capacitance (capacitance, rise_ and fall_capacitance) of the cell's
    signal inputs in a library (LasplitError where one is missing)."""
    cellg = lib.one("cell", cell)
    return {f"{cell} {p} {k}": float(cellg.one("pin", p).attr(k)) * 1e3
            for p in signal_inputs(cell) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_every_input_lies_within_the_load_index(cell, c):
    """The least load of an SCRL node, one lasplit input and no wire, lies within the
    index: every capacitance of every input of the committed library at or above its
    first point. The least, in the library `lasplit lib --corner tt --corner ss --corner
    ff` wrote on branch h-loads: scrl_inv_1 A's rise_capacitance at ss, 0.993 fF (a
    first point of 1 fF would leave it outside)."""
    caps = input_caps_ff(lv.read(ours_path(c)), cell)
    print(f"\n{cell} {c}: least input capacitance {min(caps.values()):.4g} fF "
          f"({min(caps, key=caps.get)}), the index from {ch.LOADS_FF[0]:g} fF")
    assert ch.loads_outside(caps) == []


@pytest.mark.parametrize("loads,ok", [
    ({"n": ch.LOADS_FF[0]}, True),                            # on the first point
    ({"n": ch.LOADS_FF[0] * (1 - 1e-6)}, False),              # just below it
    ({"n": ch.LOADS_FF[-1]}, True),                           # on the last point
    ({"n": ch.LOADS_FF[-1] * (1 + 1e-6)}, False),             # just above it
    ({"n": 1.0, "m": ch.LOADS_FF[0] / 2}, False),             # one of two outside
    ({}, False),                                              # nothing read
    ({"n": float("nan")}, False),
    ({"n": "1.0"}, False)])
def test_loads_outside_just_past(loads, ok):
    assert (ch.loads_outside(loads) == []) == ok, ch.loads_outside(loads)


def test_input_caps_of_a_garbled_library_fail():
    """A library whose input has lost its rise_capacitance cannot be read for the check."""
    cell = CELLS[0]
    pin = get(cell).inputs[0]
    text = ours_path("tt").read_text()
    k = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    a = text.index("rise_capacitance", k)
    bad = text[:a] + text[text.index("\n", a) + 1:]
    with pytest.raises(LasplitError, match="rise_capacitance"):
        input_caps_ff(lv.parse(bad), cell)
