"""Gate 3: every registered cell, extracted, against its Verilog model at the end of each flat top.

At tt and ss, at the spec's model_check_ramps_ns, items holding every input state after
every state (simcases.model_items: the inverter's 1,1,0,0,1,0,1; the NAND2's four states
in all 16 orders) and then a period of the cell's data: where the model (Icarus,
-gspecify, N driven as 1'bx, inputs changing at mid-ramp) says 0/1 the analog Y is full
swing, where it says x Y is neutral; read at the end of each power-clock's flat top, of
the rest and of P's high flat top, the last boundary at which F alone drives Y, before
the hand-off (sequence.READ). F's inner nets are held to the hand schematic's in
the same bench: where the schematic's is at full swing, the extracted one is too.

Damaged cases, named by role and planted in every cell, must fail: the model fed
swapped P/P_B; the netlist with the pass gate (the FETs gated by the pass and pass_b
ports) cut from the inner node; and, for cells of two inputs or more, the netlist with
the gates of its first two inputs exchanged. The NAND2's function is symmetric, so its
Y cannot tell A from B; its series node S can (S follows YB through the hold pfet while
B = 0 and sits at PHI_B while B = 1: with A and B exchanged, S reads the other rail in
every A != B item), and the inner-net check reads it.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import simcases as sc
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import levels as lv
from lasplit.sim import sequence
from lasplit.sim.bench import cell_netlist, read_subckt
from lasplit.spec import spec, vdd

pytestmark = pytest.mark.xdist_group("model")
L = spec()["levels"]
RAMP = sc.MODEL_RAMP_NS[0]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


def test_model_reads_where_f_alone_drives_y():
    """sequence.READ and the last boundary before the hand-off, where F alone drives Y (P
    high, PHI split, R's pass gate off)."""
    k = sequence.PASS_LOW[0] - 1
    assert set(sc.MODEL_READ) == set(sequence.READ) and k in sequence.READ
    assert sequence.SPLIT["PHI"][0] <= k <= sequence.SPLIT["PHI"][1]
    assert k not in {last for _, last in sequence.SPLIT.values()}
    assert sc.model_boundaries(2) == list(sc.MODEL_READ) + [sequence.TICKS + b for b in sc.MODEL_READ]


@sc.each_cell("model")
def test_model_items_hold_every_order(cell):
    """Every state after every state (itself too), the window last, preceded by the
    state it ends in: the bench accepts it as an energy basis."""
    from lasplit.sim.bench import window_problem
    mod = get(cell)
    items = sc.model_items(cell)
    states = mod.function().states()
    assert sc.ordered_pairs(items) >= {(a, b) for a in states for b in states}
    assert items[-len(sequence.data(mod)):] == sequence.data(mod)
    assert window_problem(mod, items) is None
    assert items == sc.model_items(cell)                  # one fixed order


@sc.each_cell("model")
@pytest.mark.parametrize("corner", sc.MODEL_CORNERS)
@pytest.mark.parametrize("ramp", sc.MODEL_RAMP_NS)
def test_extracted_matches_model(root, cell, corner, ramp):
    res = sc.run(root, cell, corner, [ramp], sc.model_items(cell))
    assert res["netlist"].endswith(".spice") and "schematic" not in Path(res["netlist"]).name
    assert res["bits"] == [list(it) for it in sc.model_items(cell)]
    bad = sc.model_mismatches(res, cell, corner, root / f"model_{cell}_{corner}_{ramp:g}")
    assert bad == [], f"{cell} {corner} {ramp} ns: Y differs from the model at {bad}"


def inner_check(root, cell: str, corner: str, netlist, name: str | None = None) -> list[dict]:
    """F's inner nets of a run of `netlist` against the schematic's, same items, same corner."""
    got = sc.model_run(root, cell, corner, netlist, name)
    ref = sc.model_run(root, cell, corner, "schematic")
    assert "schematic" in Path(ref["netlist"]).name
    name = name or sc.stem(cell, corner, [RAMP], netlist)
    return sc.inner_mismatches(
        sc.inner_volts(root, name, cell, Path(got["netlist"])),
        sc.inner_volts(root, sc.stem(cell, corner, [RAMP], "schematic"), cell, Path(ref["netlist"])),
        vdd(corner), len(got["bits"]))


@sc.each_cell("model")
@pytest.mark.parametrize("corner", sc.MODEL_CORNERS)
def test_inner_nets_match_the_schematic(root, cell, corner):
    """Where the hand schematic's inner net (YB; the NAND2's S too) is at full swing at
    the end of a flat top, the extracted cell's is at the same full swing."""
    sub = read_subckt(cell_netlist(cell, "schematic", root / "build"), cell)
    assert len(sc.inner_nets(cell, cell_netlist(cell, "schematic", root / "build"))) == \
        len({sub.net(n) for f in sub.fets for n in (f["d"], f["s"])} - set(sub.ports))
    bad = inner_check(root, cell, corner, sc.NETLIST)
    assert bad == [], f"{cell} {corner}: {bad[:6]}"


@sc.each_cell("model")
def test_model_fed_swapped_pass_fails(root, cell):
    corner = sc.MODEL_CORNERS[0]
    res = sc.model_run(root, cell, corner)
    bad = sc.model_mismatches(res, cell, corner, root / f"model_swapped_{cell}", swap_pass=True)
    assert len(bad) >= len(res["bits"]), bad


def cut_pass_gate(cell: str, src: Path, dst: Path) -> Path:
    """A copy of the netlist whose pass-gate FETs (gated by the cell's pass and pass_b
    ports) no longer reach the inner node: their channel terminal other than the output
    is renamed to a node of its own."""
    mod = get(cell)
    sub = read_subckt(src, cell)
    gates = (mod.port("pass"), mod.port("pass_b"))
    cut = {f["name"]: f for f in sub.fets if sub.net(f["g"]) in gates}
    assert sorted(f["type"] for f in cut.values()) == ["n", "p"], sub.fets
    out = []
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in cut:
            f = cut[tok[0]]
            inner = f["s"] if sub.net(f["d"]) == mod.output else f["d"]
            assert sub.net(inner) != mod.output
            tok[1:5] = ["YB_CUT" if t == inner else t for t in tok[1:5]]
            line = " ".join(tok)
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    return dst


@sc.each_cell("model")
def test_cut_inner_node_fails(root, cell):
    corner = sc.MODEL_CORNERS[0]
    good = cell_netlist(cell, sc.NETLIST, root / "build")
    bad_net = cut_pass_gate(cell, good, root / f"model_cut_{cell}.spice")
    res = sc.model_run(root, cell, corner, bad_net, name=f"model_cut_{cell}")
    bad = sc.model_mismatches(res, cell, corner, root / f"model_cut_{cell}")
    # Y stays neutral while F alone should drive it (R takes Y over after the hand-off,
    # fed !Y by the bench: for a cell whose R is another cell, that much reads right):
    # every item's last boundary before the hand-off fails
    alone = sequence.PASS_LOW[0] - 1
    assert alone in sc.MODEL_READ and sequence.expected_y(get(cell), sc.model_items(cell)[0])[alone] in "01"
    want = {c * sequence.TICKS + alone for c in range(len(res["bits"]))}
    assert want <= {e["boundary"] for e in bad}, bad


def swap_inputs(cell: str, src: Path, dst: Path) -> Path:
    """A copy of the netlist with the gate connections of the cell's first two inputs
    exchanged (every FET gated by one is gated by the other)."""
    a, b = get(cell).inputs[:2]
    sub = read_subckt(src, cell)
    gates = {f["name"]: sub.net(f["g"]) for f in sub.fets}
    assert {a, b} <= set(gates.values()), gates
    out = []
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0] in gates and gates[tok[0]] in (a, b):
            tok[2] = b if gates[tok[0]] == a else a
            line = " ".join(tok)
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    swapped = read_subckt(dst, cell)
    assert sorted((f["name"], swapped.net(f["g"])) for f in swapped.fets) == sorted(
        (n, {a: b, b: a}.get(g, g)) for n, g in gates.items())
    return dst


@sc.each_cell("model", cells=sc.multi_input_cells())
def test_swapped_inputs_fail(root, cell):
    """The first two inputs' gates exchanged in the extracted netlist: F's inner nets
    no longer match the schematic's (for the NAND2, S at the other rail in the A != B
    items). Whether Y, held to the model, also tells them apart is printed: for a
    symmetric function it cannot."""
    corner = sc.MODEL_CORNERS[0]
    good = cell_netlist(cell, sc.NETLIST, root / "build")
    bad_net = swap_inputs(cell, good, root / f"model_swap_{cell}.spice")
    name = f"model_swap_{cell}"
    bad = inner_check(root, cell, corner, bad_net, name)
    mixed = [it for it in sc.model_items(cell) if len(set(it[:2])) == 2]
    assert len(bad) >= len(mixed) > 0, bad
    res = sc.model_run(root, cell, corner, bad_net, name)
    y_bad = sc.model_mismatches(res, cell, corner, root / name)
    f = get(cell).function()
    symmetric = all(f(s) == f((s[1], s[0]) + s[2:]) for s in f.states())
    print(f"{cell} with {get(cell).inputs[:2]} exchanged: {len(bad)} inner-net mismatches, "
          f"{len(y_bad)} of Y against the model (function {'symmetric' if symmetric else 'not symmetric'})")
    if not symmetric:
        assert y_bad


# The level reading itself: each limit, each side, each kind --------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_level_limits(corner):
    v = vdd(corner)
    eps = 1e-4
    swing = (1 - L["full_swing_min"]) * v
    band = L["neutral_band"] * v
    cases = [("0", swing - eps, True), ("0", swing + eps, False),
             ("1", v - swing + eps, True), ("1", v - swing - eps, False),
             ("N", v / 2 + band - eps, True), ("N", v / 2 + band + eps, False),
             ("N", v / 2 - band + eps, True), ("N", v / 2 - band - eps, False),
             ("z", v / 2, False)]
    for want, volts, ok in cases:
        assert lv.matches(volts, v, want) is ok, (want, volts)
    assert lv.classify(L["low_max"] * v - eps, v) == "0"
    assert lv.classify(L["low_max"] * v + eps, v) == "?"
    assert lv.classify(L["high_min"] * v + eps, v) == "1"
    assert lv.classify(L["high_min"] * v - eps, v) == "?"
    assert lv.classify(v / 2 + band - eps, v) == "N"
    assert lv.compare([v / 2, swing + eps], ["N", "0"], v)[0]["boundary"] == 1


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inner_mismatch_limits(corner):
    """The inner-net reading: a schematic net at full swing (just inside) binds the run's
    to the same swing, just inside passes and just past fails; a schematic net just short
    of full swing binds nothing; a net one side lacks is a mismatch."""
    v = vdd(corner)
    eps = 1e-4
    swing = (1 - L["full_swing_min"]) * v
    n = sequence.TICKS
    k = sequence.READ[1]

    def at(volt):
        vals = [v / 2] * (n + 1)
        vals[k] = volt
        return {("net",): vals}

    assert sc.inner_mismatches(at(swing - eps), at(swing - eps), v, 1) == []
    assert [m["boundary"] for m in sc.inner_mismatches(at(swing + eps), at(swing - eps), v, 1)] == [k]
    assert sc.inner_mismatches(at(v - swing - eps), at(v - swing + eps), v, 1) != []
    assert sc.inner_mismatches(at(v / 2), at(swing + eps), v, 1) == []
    assert sc.inner_mismatches({}, at(0.0), v, 1) == [{"net": ("net",), "missing": True}]


@sc.each_cell("model")
def test_model_stimulus_is_the_sequence(tmp_path, cell):
    """The model under the SCRL cycle gives exactly sequence.expected_y, x for neutral,
    for every input state."""
    items = sc.model_items(cell)
    got = lv.model_levels(cell, items, 20, tmp_path)
    want = [s.replace("N", "x") for s in lv.expected_y(cell, items)]
    assert got == want
    assert set(got) == {"0", "1", "x"}


def test_model_delay_must_settle(tmp_path):
    with pytest.raises(LasplitError, match="half a tick"):
        lv.model_levels(sc.CELL, [0, 1], 2, tmp_path, rise_ns=1.0, fall_ns=1.0)


def test_level_count_mismatch():
    with pytest.raises(LasplitError, match="expected"):
        lv.compare([0.0, 1.8], ["0"], 1.8)
