"""The cell registry and what follows from a cell's description, for every registered cell.

lasplit.cells (names, get, the Cell's ports, roles and kit counterpart), the functions
(lasplit.cells.logic: parsing, refusals, truth tables, Liberty and Verilog forms), the
SCRL cycle's per-cell parts (lasplit.sim.sequence: data items, the reverse gate's wiring
and input, sources, symbols) and the Verilog model of each cell (Icarus, every input
state under every control condition). Every refusal has a case just inside it beside
the one just past it. Quick checks: no simulation but Icarus.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

import simcases as sc
from conftest import REPO
from lasplit import cells
from lasplit.cells import get, names
from lasplit.cells.cell import Cell
from lasplit.cells.logic import Function
from lasplit.errors import LasplitError
from lasplit.roles import CONTROL_ROLES, ROLES, SUPPLY_ROLES
from lasplit.signoff import extract
from lasplit.sim import sequence
from lasplit.spec import spec


# --- the registry -------------------------------------------------------------------

def test_registry_names():
    """One list, in one order, no name twice; the reference cell first; names() a copy."""
    got = names()
    assert got == list(cells.CELLS) and len(set(got)) == len(got)
    assert got[0] == sc.CELL == "scrl_inv_1"
    got.append("scrl_nope_1")
    assert "scrl_nope_1" not in names()
    for name in names():
        assert get(name).name == name
        assert Path(f"{Path(cells.__file__).parent}/{name}.py").is_file()


@pytest.mark.parametrize("name,ok", [("scrl_inv_1", True), ("scrl_inv_2", False),
                                     ("SCRL_INV_1", False), ("", False)])
def test_get_refuses_an_unknown_cell(name, ok):
    if ok:
        assert get(name).name == name
    else:
        with pytest.raises(LasplitError, match="unknown cell .* known cells are scrl_inv_1"):
            get(name)


@sc.each_cell()
def test_cell_description(cell):
    """Ports from the hand schematic's .subckt line, each with one role of its family, as
    many of each as the family allows; one function per output, of the inputs (or the
    family's state) only; a one-line summary; the pin names of its family."""
    mod = get(cell)
    text = cells.schematic(cell).read_text()
    line = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I).group(1)
    assert mod.ports == line.split()
    assert sorted(mod.roles) == sorted(mod.ports)
    assert set(mod.roles.values()) == set(mod.kind.roles)
    for role, (least, most) in mod.kind.roles.items():
        n = list(mod.roles.values()).count(role)
        assert n >= least and (most is None or n <= most), role
        if most == 1:
            assert mod.port(role) == mod.of(role)[0]
    assert mod.inputs == [p for p in mod.ports if mod.roles[p] == "input"]
    assert mod.output == "Y" and list(mod.functions) == [mod.output]
    assert mod.function().inputs == tuple(mod.inputs)
    assert mod.summary and "\n" not in mod.summary
    # the hd pin names (sky130_fd_sc_hd: A, B, ..., Y, VPWR, VGND, VPB, VNB), and each
    # family's names of its controls and data
    assert [mod.port(r) for r in SUPPLY_ROLES] == ["VPWR", "VGND", "VPB", "VNB"]
    assert {r: mod.port(r) for r in mod.kind.roles if r in PIN_NAMES} == {
        r: PIN_NAMES[r] for r in mod.kind.roles if r in PIN_NAMES}
    assert [r for r in CONTROL_ROLES if r in mod.kind.roles], "a cell with no control pin"


# each role's pin name in every family that has it (input: A, B, ... by the kit's names)
PIN_NAMES = {"rail_hi": "PHI", "rail_lo": "PHI_B", "pass": "P", "pass_b": "P_B",
             "fwd_data": "AF", "rev_data": "AR", "fwd_gate": "F", "fwd_gate_b": "F_B",
             "rev_gate": "R", "rev_gate_b": "R_B"}


@sc.each_cell()
def test_kit_counterpart_has_the_same_function(cell):
    """The kit counterpart exists in the kit SPICE and its tt Liberty. A gate's counterpart
    has the cell's inputs and Y, and its function the cell's truth table. A cell whose
    function is of its family's state (a latch's IQ) is a latch of the kit: its group holds
    a latch of that state (enable and data in) and an output pin of the cell's function
    (the kit latch's D, GATE, Q are the pins of one data input and one enable: the cell's
    own pin names are its family's, lasplit/cells/scrl_tgl_1.py)."""
    from lasplit.signoff.block import kit_liberty
    mod = get(cell)
    assert mod.kit.startswith(spec()["kit"]["reference_library"] + "__")
    ports = extract.kit_ports(mod.kit)
    text = kit_liberty("tt").read_text()
    start = text.index(f'cell ("{mod.kit}")')
    group = text[start:text.find('\n    cell (', start + 1)]
    if mod.function().stateful:
        latch = re.search(r'latch\s*\(\s*"(\w+)"\s*,\s*"(\w+)"\s*\)\s*\{([^}]*)\}', group)
        assert latch and latch.group(1) in mod.kind.state, group[:400]
        assert re.search(r'enable\s*:', latch.group(3)) and re.search(r'data_in\s*:', latch.group(3))
        outs = re.findall(r'pin \("(\w+)"\)\s*\{[^{}]*?direction\s*:\s*"output"\s*;[^{}]*?function\s*:\s*"([^"]*)"',
                          group)
        assert (mod.functions[mod.output] in [f for _, f in outs] and
                {p for p, _ in outs} <= set(ports)), outs
        return
    assert set(mod.inputs) | {"Y"} <= set(ports)
    m = re.compile(r'function\s*:\s*"([^"]*)"').search(text, start)
    kit_f = Function(m.group(1), mod.inputs)
    assert kit_f.table() == mod.function().table(), (m.group(1), mod.function().text)


ALL_ROLES = {"A": "input", "Y": "output", "PHI": "rail_hi", "PHI_B": "rail_lo", "P": "pass",
             "P_B": "pass_b", "VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}


def synthetic(roles=None, functions=None, name="scrl_test_1", family="scrl_gate") -> Cell:
    """A cell description (its ports in the order of `roles`)."""
    return Cell(name=name, summary="a test cell", family=family,
                roles=dict(ALL_ROLES if roles is None else roles),
                functions={"Y": "!A"} if functions is None else functions, kit="sky130_fd_sc_hd__inv_1")


@pytest.mark.parametrize("edit,words", [
    (lambda r: r, None),                                           # just inside: every role once
    (lambda r: {**r, "B": "input"}, None),                         # two inputs
    (lambda r: {**r, "Q": "inpt"}, "unknown roles"),
    (lambda r: {k: v for k, v in r.items() if k != "P_B"}, "role 'pass_b' wanted, found 0"),
    (lambda r: {**r, "P2": "pass"}, "role 'pass' wanted, found 2"),
    (lambda r: {**r, "Y2": "output"}, "role 'output' wanted, found 2"),
    (lambda r: {k: v for k, v in r.items() if k != "A"},
     "1 or more port\\(s\\) of role 'input' wanted, found 0 \\(family scrl_gate\\)"),
    (lambda r: {k: ("input" if k == "A" else v) for k, v in r.items()} | {"B": "input"}, None),
    (lambda r: {k: v for k, v in r.items() if k != "A"} | {"AF": "fwd_data"},
     "roles \\['fwd_data'\\] are not of family scrl_gate"),          # a latch role in a gate
])
def test_cell_refuses_a_bad_role_table(edit, words):
    roles = edit(dict(ALL_ROLES))
    if words is None:
        c = synthetic(roles)
        assert c.of("input") == sorted(p for p in roles if roles[p] == "input")
        c.function()
    else:
        with pytest.raises(LasplitError, match=words):
            synthetic(roles).function()


def test_a_function_names_only_inputs():
    with pytest.raises(LasplitError, match="names B, not inputs of the cell \\(A\\)$"):
        synthetic(functions={"Y": "!B"}).function()


@pytest.mark.parametrize("functions,ok", [({"Y": "!A"}, True), ({"Z": "!A"}, False),
                                          ({"Y": "!A", "Z": "A"}, False), ({}, False)])
def test_cell_wants_a_function_per_output(functions, ok):
    if ok:
        assert synthetic(functions=functions).function().table() == {(0,): 1, (1,): 0}
    else:
        with pytest.raises(LasplitError, match="are not those of its outputs"):
            synthetic(functions=functions)


def test_cell_ports_come_from_its_description():
    """The ports and their order are the roles table's (the description), whatever the
    schematic says; the schematic's own .subckt line is read as written (LVS compares the
    two: tests/test_lvs.py); no schematic is refused by name."""
    inv = get("scrl_inv_1")
    assert inv.ports == list(inv.roles)
    assert synthetic().ports == list(ALL_ROLES)
    reordered = synthetic(dict(reversed(list(ALL_ROLES.items()))), name="scrl_inv_1")
    assert reordered.ports == list(reversed(list(ALL_ROLES))) != inv.ports
    assert reordered.schematic_ports() == inv.schematic_ports()
    with pytest.raises(LasplitError, match="schematic missing for scrl_nope_1"):
        synthetic(name="scrl_nope_1").schematic_ports()
    with pytest.raises(LasplitError, match="unknown cell"):
        cells.schematic("scrl_nope_1")


@pytest.mark.parametrize("cell", names())
def test_registered_schematic_names_the_described_ports(cell):
    """Each hand schematic's .subckt line names the description's ports in its order (the
    LVS row fails otherwise; this says so before any layout is built)."""
    assert get(cell).schematic_ports() == get(cell).ports


# --- functions ----------------------------------------------------------------------

TABLES = [   # text, inputs, the output in counting order (the first input most significant)
    ("!A", "A", "10"),
    ("A'", "A", "10"),
    ("!!A", "A", "01"),
    ("A''", "A", "01"),
    ("!(A&B)", "AB", "1110"),
    ("(!A) | (!B)", "AB", "1110"),                  # the kit's nand2_1
    ("!(A*B)", "AB", "1110"),
    ("A&B", "AB", "0001"),
    ("A|B", "AB", "0111"),
    ("A+B", "AB", "0111"),
    ("A^B", "AB", "0110"),
    ("!A&B", "AB", "0100"),                         # ! binds tighter than &
    ("!(A)&B", "AB", "0100"),
    ("A|B&C", "ABC", "00011111"),                   # & binds tighter than |
    ("(A|B)&C", "ABC", "00010101"),
    ("A^B&C", "ABC", "00011110"),                   # & tighter than ^
    ("A|B^C", "ABC", "01101111"),                   # ^ tighter than |
    ("A*B+!C", "ABC", "10101011"),
    ("0|A", "A", "01"),
    ("1&A", "A", "01"),
    ("1", "", "1"),
    ("!A", "AB", "1100"),                           # an input the function ignores
]


def _table(text, inputs, bits):
    f = Function(text, list(inputs))
    return f, "".join(str(f(s)) for s in f.states())


@pytest.mark.parametrize("text,inputs,bits", TABLES, ids=[t[0] for t in TABLES])
def test_function_tables(text, inputs, bits):
    f, got = _table(text, inputs, bits)
    assert got == bits
    assert f.states() == sorted(f.states()) and len(f.states()) == 2 ** len(inputs)
    assert f.table() == {s: int(b) for s, b in zip(f.states(), bits)}
    assert f({p: s for p, s in zip(inputs, f.states()[-1])}) == int(bits[-1])   # a dict too
    assert f.liberty() == f"({text.replace(' ', '')})"
    assert Function(f.liberty(), list(inputs)).table() == f.table()             # reads back


@pytest.mark.parametrize("text,inputs,words", [
    ("(A&B)", "AB", None), ("(A&B", "AB", "missing '\\)'"),
    ("(A)", "A", None), ("(A))", "A", "unexpected '\\)'"), ("A)", "A", "unexpected '\\)'"),
    ("A&B", "AB", None), ("A B", "AB", "unexpected 'B'"),            # no juxtaposition
    ("A&B", "AB", None), ("A&&B", "AB", "unexpected '&'"),
    ("A&B", "AB", None), ("A&", "AB", "unexpected"),
    ("A'", "A", None), ("'A", "A", "unexpected \"'\""),
    ("A|B", "AB", None), ("A$B", "AB", "unexpected '\\$'"),
    ("A", "A", None), ("", "A", "empty"), ("  ", "A", "empty"),
    ("1", "A", None), ("2", "A", "unexpected '2'"),
    ("A&B", "AB", None), ("A&B", "A", "names B, not inputs of the cell \\(A\\)"),
    ("A", "A", None), ("a", "A", "names a"),                          # names are case-sensitive
    ("A_1", ["A_1"], None), ("A-1", ["A"], "unexpected '-'"),
])
def test_function_refusals(text, inputs, words):
    """Each refusal by name, a LasplitError; the case just inside it parses."""
    if words is None:
        Function(text, list(inputs))
    else:
        with pytest.raises(LasplitError, match=words):
            Function(text, list(inputs))


@pytest.mark.parametrize("state,when", [((0, 0), "!A&!B"), ((0, 1), "!A&B"), ((1, 0), "A&!B"),
                                        ((1, 1), "A&B")])
def test_function_when(state, when):
    f = Function("!(A&B)", ["A", "B"])
    assert f.when(state) == when == f.when(dict(zip("AB", state)))
    assert Function(when, ["A", "B"]).table() == {s: int(s == state) for s in f.states()}


# the registered cells' functions of their inputs (a latch's function of its state has
# its own Verilog model, its family's verilog module)
VERILOG_CASES = [(t, list(i)) for t, i, _ in TABLES if i] + \
    [(get(c).function().text, get(c).inputs) for c in names() if not get(c).function().stateful]


@pytest.mark.parametrize("text,inputs", VERILOG_CASES, ids=[t for t, _ in VERILOG_CASES])
def test_function_verilog_evaluates_as_the_table(tmp_path, text, inputs):
    """A function's Verilog form (the Verilog model is written from it), compiled by
    Icarus and evaluated for every input state, gives the table."""
    f = Function(text, inputs)
    n = len(inputs)
    lines = ["module tb;", f"  reg [{n - 1}:0] s;", f"  wire {', '.join(inputs)};"]
    lines += [f"  assign {p} = s[{n - 1 - j}];" for j, p in enumerate(inputs)]
    lines += [f"  wire y = {f.verilog()};", "  initial begin"]
    for j in range(2 ** n):
        lines += [f"    s = {j}; #1;", '    $display("%b", y);']
    lines += ["  end", "endmodule", ""]
    (tmp_path / "tb.v").write_text("\n".join(lines))
    comp = subprocess.run(["iverilog", "-o", "tb.vvp", "tb.v"], cwd=tmp_path, text=True,
                          capture_output=True)
    assert comp.returncode == 0 and not comp.stderr, (f.verilog(), comp.stderr)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, text=True, capture_output=True).stdout
    assert [ln.strip() for ln in out.splitlines() if ln.strip()] == [str(f(s)) for s in f.states()]


# --- the cycle's per-cell parts (lasplit.sim.sequence) -------------------------------

# The cells whose family runs this cycle and this Verilog writer (lasplit.cells.family:
# the SCRL gates); another family's cycle and model are its own modules' (the latch's
# lasplit.sim.latch, lasplit.views.verilog_latch), tested with them.
SEQUENCE_CELLS = [c for c in names() if get(c).kind.modules["cycle"] == sequence.__name__]
VERILOG_CELLS = [c for c in names() if get(c).kind.modules["verilog"] == "lasplit.views.verilog"]
assert "scrl_inv_1" in SEQUENCE_CELLS and "scrl_nand2_1" in VERILOG_CELLS

DATA = {"scrl_inv_1": [(0,), (1,)],
        "scrl_nand2_1": [(0, 0), (1, 1), (0, 1), (1, 1), (1, 0), (1, 1)]}


@sc.each_cell(cells=SEQUENCE_CELLS)
def test_data_items(cell):
    """A period holds every state, the output alternating item by item, across the wrap
    too (it starts and ends in the same state); the registered cells' periods as stated."""
    mod = get(cell)
    f = mod.function()
    data = sequence.data(mod)
    assert set(data) == set(f.states())
    ys = [f(s) for s in data + data[:1]]
    assert all(a != b for a, b in zip(ys, ys[1:]))
    assert len(data) == 2 * max(sum(f.table().values()), len(f.states()) - sum(f.table().values()))
    if cell in DATA:
        assert data == DATA[cell]


@pytest.mark.parametrize("function,data", [
    ("A", [(1,), (0,)]),                             # just inside: a buffer alternates
    ("A&!A", None), ("A|!A", None), ("1", None),     # constants cannot
])
def test_data_refuses_a_constant_output(function, data):
    c = synthetic(functions={"Y": function})
    if data is not None:
        assert sequence.data(c) == data
    else:
        with pytest.raises(LasplitError, match="constant output cannot alternate"):
            sequence.data(c)


@pytest.mark.parametrize("function,extra,rin", [
    ("!A", {}, "A"),                                 # the inverter's own input carries !Y
    ("A", {}, "AR"),                                 # a buffer's does not
    ("!(A&B)", {"B": "input"}, "AR"),
    ("!A", {"B": "input"}, "A"),                     # B ignored: A still always !Y
    ("!A&B", {"B": "input"}, "AR"),                  # just past: !Y differs from A where B = 0
    ("!A|B&!B", {"B": "input"}, "A"),                # the same table as !A
])
def test_reverse_input(function, extra, rin):
    c = synthetic({**ALL_ROLES, **extra}, {"Y": function})
    assert sequence.reverse_input(c) == rin
    assert sequence.sources(c) == tuple(c.inputs) + (("AR",) if rin == "AR" else ()) + sequence.CLOCKS


@sc.each_cell(cells=SEQUENCE_CELLS)
def test_wiring(cell):
    """F: the cell, its inputs on their own sources, its controls on PHI/PHI_B/P/P_B, Y on
    Y, its supplies by role. R: an scrl_inv_1 on PSI/PSI_B, its pass gate the complement
    (P_B on its P), its input the source carrying !Y."""
    mod = get(cell)
    wire = sequence.wiring(mod)
    assert list(wire) == ["F", "R"]
    f_name, f_nets = wire["F"]
    r_name, r_nets = wire["R"]
    assert f_name == cell and r_name == sequence.REVERSE_CELL == "scrl_inv_1"
    rev = get(r_name)
    assert sorted(f_nets) == sorted(mod.ports) and sorted(r_nets) == sorted(rev.ports)
    for c, nets, controls in ((mod, f_nets, sequence.F_CONTROLS), (rev, r_nets, sequence.R_CONTROLS)):
        for port, role in c.roles.items():
            if role in controls:
                assert nets[port] == controls[role]
            elif role in SUPPLY_ROLES:
                assert nets[port] == role
            elif role == "output":
                assert nets[port] == "Y"
    assert {p: f_nets[p] for p in mod.inputs} == {p: p for p in mod.inputs}
    assert r_nets[rev.inputs[0]] == sequence.reverse_input(mod)
    assert (r_nets["PHI"], r_nets["PHI_B"], r_nets["P"], r_nets["P_B"]) == ("PSI", "PSI_B", "P_B", "P")
    srcs = sequence.sources(mod)
    assert {n for n in list(f_nets.values()) + list(r_nets.values())
            if n not in SUPPLY_ROLES and n != "Y"} == set(srcs)
    assert srcs[:len(mod.inputs)] == tuple(mod.inputs) and srcs[-len(sequence.CLOCKS):] == sequence.CLOCKS


@sc.each_cell(cells=SEQUENCE_CELLS)
def test_symbols_of_every_state(cell):
    """Each input at its bit while valid and neutral else; R's input at !Y while valid;
    Y the function while valid; the clocks the cycle's, whatever the item."""
    mod = get(cell)
    f = mod.function()
    rin = sequence.reverse_input(mod)
    valid = range(sequence.INPUT_VALID[0], sequence.INPUT_VALID[1] + 1)
    out = range(sequence.OUT_VALID[0], sequence.OUT_VALID[1] + 1)
    rest = sequence.symbols(mod, None)
    for state in f.states():
        sym = sequence.symbols(mod, state)
        assert list(sym) == list(sequence.sources(mod))
        for pin, bit in zip(mod.inputs, state):
            assert sym[pin] == [str(bit) if k in valid else "N" for k in range(sequence.TICKS)]
        assert sym[rin] == [str(1 - f(state)) if k in valid else "N" for k in range(sequence.TICKS)]
        assert sequence.expected_y(mod, state) == [str(f(state)) if k in out else "N"
                                                   for k in range(sequence.TICKS)]
        for clk in sequence.CLOCKS:
            assert sym[clk] == rest[clk]
    assert all(rest[p] == ["N"] * sequence.TICKS for p in mod.inputs)
    assert sequence.expected_y(mod, None) == ["N"] * sequence.TICKS


@sc.each_cell(cells=SEQUENCE_CELLS)
def test_levels_and_cycle_symbols(cell):
    mod = get(cell)
    items = sequence.data(mod)
    lev = sequence.levels(mod, items, 1.8)
    syms = sequence.cycle_symbols(mod, items)
    n = len(items) * sequence.TICKS
    volts = {"0": 0.0, "1": 1.8, "N": 0.9}
    for s in sequence.sources(mod):
        assert len(lev[s]) == n + 1 and lev[s][-1] == lev[s][0]
        assert lev[s][:-1] == [volts[c] for c in syms[s]]


@sc.each_cell(cells=SEQUENCE_CELLS)
def test_items_are_refused_unless_a_bit_per_input(cell):
    """An item of one bit per input (just inside) is read; one bit more or less, or a bit
    that is not 0/1, is refused by name."""
    mod = get(cell)
    n = len(mod.inputs)
    sequence.symbols(mod, (1,) * n)
    sequence.symbols(mod, [0] * n)
    for bad in ((1,) * (n + 1), (1,) * (n - 1), (2,) + (0,) * (n - 1), (-1,) + (0,) * (n - 1)):
        with pytest.raises(LasplitError, match=f"{cell}: an item is one bit per input"):
            sequence.symbols(mod, bad)
        with pytest.raises(LasplitError, match="one bit per input"):
            sequence.expected_y(mod, bad)


# --- the Verilog model of each cell ----------------------------------------------------

CONDITIONS = {   # PHI, PHI_B, P, P_B -> Y, with F = the function of the inputs
    "split, pass on": ("1", "0", "1", "0", "F"),
    "rest, pass on": ("x", "x", "1", "0", "x"),
    "split, pass off": ("1", "0", "0", "1", "z"),
    "rest, pass off": ("x", "x", "0", "1", "z"),
    "split, pass at rest": ("1", "0", "x", "x", "x"),
    "half split, pass on": ("1", "x", "1", "0", "x"),
    "rails swapped, pass on": ("0", "1", "1", "0", "x"),
}


@sc.each_cell(cells=VERILOG_CELLS)
@pytest.mark.parametrize("power_pins", [False, True])
def test_verilog_model(tmp_path, cell, power_pins):
    """lasplit.views.verilog.model in Icarus: Y is the function while split and passed,
    neutral (x) while passed at rest, released (z) while the pass gate is off, x for any
    other control level; for every input state. The ports are the cell's signals in
    schematic order, the supplies under USE_POWER_PINS in the kit's order."""
    from lasplit.views.verilog import delays, model
    mod = get(cell)
    text = model(cell, 1.25, 0.75)
    assert delays(text) == {"t_rise": 1.25, "t_fall": 0.75}
    signals = [p for p in mod.ports if mod.roles[p] not in SUPPLY_ROLES]
    supplies = [p for p in mod.ports if mod.roles[p] in SUPPLY_ROLES]
    assert re.search(rf"module {cell} \(\n    {', '.join(signals)}\n", text)
    kit_order = [mod.port(r) for r in ("power", "ground", "nwell", "pwell")]   # VPWR VGND VPB VNB
    assert sorted(kit_order) == sorted(supplies)
    assert f"    , {', '.join(kit_order)}\n" in text
    f = mod.function()
    regs = [p for p in signals if p != mod.output]
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};",
             *[f"  wire {p} = 1'b{int(mod.roles[p] in ('power', 'nwell'))};" for p in supplies],
             "  wire Y;",
             f"  {cell} dut ({', '.join(f'.{p}({p})' for p in regs)}, .{mod.output}(Y)"
             + ("".join(f", .{p}({p})" for p in supplies) if power_pins else "") + ");",
             "  initial begin"]
    want = []
    for cname, (phi, phib, p, pb, y) in CONDITIONS.items():
        for state in f.states():
            sets = dict(zip(mod.inputs, map(str, state)))
            sets.update({mod.port("rail_hi"): phi, mod.port("rail_lo"): phib,
                         mod.port("pass"): p, mod.port("pass_b"): pb})
            lines.append("    " + " ".join(f"{k} = 1'b{v};" for k, v in sets.items()) + " #5;")
            lines.append(f'    $display("%b", Y);')
            want.append((cname, state, str(f(state)) if y == "F" else y))
    lines += ["  end", "endmodule", ""]
    (tmp_path / "tb.v").write_text("\n".join(lines))
    (tmp_path / "model.v").write_text(text)
    cmd = ["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"]
    if power_pins:
        cmd.insert(1, "-DUSE_POWER_PINS")
    comp = subprocess.run(cmd, cwd=tmp_path, text=True, capture_output=True)
    assert comp.returncode == 0 and "error" not in comp.stdout.lower(), comp.stdout + comp.stderr
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, text=True, capture_output=True).stdout
    got = [ln.strip().lower() for ln in out.splitlines() if ln.strip()]
    assert len(got) == len(want)
    bad = [(c, s, w, g) for (c, s, w), g in zip(want, got) if g != w]
    assert bad == [], bad


# --- UNMET.md: a cell not built has a row; a registered cell has none ---------------

def unbuilt_cells(text: str) -> list[str]:
    """The cells UNMET.md's rows name as not built: "cell `NAME`" in a row's first column."""
    rows = [l for l in text.splitlines() if l.startswith("|")][2:]
    return [m.group(1) for l in rows
            for m in [re.match(r"\|\s*cell `([a-z0-9_]+)`", l)] if m]


def test_unmet_names_no_registered_cell():
    """A cell leaves UNMET.md when it is registered (every gate then runs on it); the
    first release's cells are there until then. Planted: a row naming a registered cell
    is found, and a table without such rows names none."""
    text = (REPO / "UNMET.md").read_text()
    named = unbuilt_cells(text)
    first_release = {"scrl_tgl_1", "s2lal_buf_1", "tspc_dff_1", "tspc_dffr_1"}
    assert first_release - set(names()) <= set(named), named
    assert not set(named) & set(names()), sorted(set(named) & set(names()))
    planted = text + "| cell `scrl_inv_1` (planted) | - | - | - |\n"
    assert set(unbuilt_cells(planted)) & set(names()) == {"scrl_inv_1"}
    assert unbuilt_cells("| a | b |\n|---|---|\n| figure | x |\n") == []


LATCH_ROLES = {"AF": "fwd_data", "AR": "rev_data", "F": "fwd_gate", "F_B": "fwd_gate_b",
               "R": "rev_gate", "R_B": "rev_gate_b", "VGND": "ground", "VNB": "pwell", "VPB": "nwell",
               "VPWR": "power", "Y": "output"}


@pytest.mark.parametrize("edit,functions,words", [
    (lambda r: r, {"Y": "IQ"}, None),                                  # just inside
    (lambda r: {k: v for k, v in r.items() if k != "R_B"}, {"Y": "IQ"},
     "1 port\\(s\\) of role 'rev_gate_b' wanted, found 0 \\(family scrl_latch\\)"),
    (lambda r: {**r, "AF2": "fwd_data"}, {"Y": "IQ"}, "role 'fwd_data' wanted, found 2"),
    (lambda r: {**r, "A": "input"}, {"Y": "IQ"}, "roles \\['input'\\] are not of family scrl_latch"),
    (lambda r: {**r, "PHI": "rail_hi"}, {"Y": "IQ"}, "roles \\['rail_hi'\\] are not of family"),
    (lambda r: r, {"Y": "IQX"}, "names IQX, not inputs of the cell \\(none\\) nor its state \\(IQ, IQN\\)"),
])
def test_latch_family_refuses_a_bad_role_table(edit, functions, words):
    """The latch family's roles (one port of each), and its functions of its state only."""
    def make():
        return synthetic(edit(dict(LATCH_ROLES)), functions, name="scrl_tgl_9", family="scrl_latch")
    if words is None:
        c = make()
        assert c.function().stateful and c.output == "Y" and c.inputs == []
    else:
        with pytest.raises(LasplitError, match=words):
            make().function()


def test_a_cell_names_a_known_family():
    with pytest.raises(LasplitError, match="unknown cell family 'scrl_nope': families are scrl_gate, scrl_latch"):
        synthetic(family="scrl_nope")


def test_each_family_names_a_module_for_every_procedure():
    """Every family's procedures are modules that import; a family missing one is refused."""
    from lasplit.cells.family import FAMILIES, PROCEDURES, Family
    for fam in FAMILIES.values():
        for proc in PROCEDURES:
            assert fam.module(proc).__name__ == fam.modules[proc]
    with pytest.raises(LasplitError, match="wanted one for each of cycle"):
        Family("x", "x", {"output": (1, 1)}, {"cycle": "lasplit.sim.sequence"})
    with pytest.raises(LasplitError, match="unknown roles \\['inpt'\\]"):
        Family("x", "x", {"inpt": (1, 1)}, {p: "lasplit.sim.sequence" for p in PROCEDURES})


from families import FAMILY_TESTS  # noqa: E402 (the one table of each family's test modules)


def test_every_family_of_a_registered_cell_has_its_tests():
    """A registered cell's family names the test modules that take its cells through the
    simulation side, and each module exists: a cell of a family with no tests is refused
    (the gate tests run over simcases.GATES, a family's own modules over its cells)."""
    from pathlib import Path
    from lasplit.cells.family import FAMILIES
    here = Path(__file__).resolve().parent
    assert sorted(FAMILY_TESTS) == sorted(FAMILIES)
    for c in names():
        fam = get(c).family
        assert FAMILY_TESTS.get(fam), f"{c}: family {fam} names no test module"
        for m in FAMILY_TESTS[fam]:
            assert (here / f"{m}.py").is_file(), f"{c}: family {fam}'s tests {m}.py missing"
