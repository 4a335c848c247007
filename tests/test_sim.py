"""The SCRL bench of every registered cell: its waveform files, its energy bookkeeping,
its hooks and refusals."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

import patches
import simcases as sc
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import bench, ngspice, raw, sequence
from lasplit.sim.bench import read_subckt, simulate, window_problem
from lasplit.spec import spec

pytestmark = pytest.mark.xdist_group("sim")
RAMP = sc.MODEL_RAMP_NS[0]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return sc.base(tmp_path_factory)


def _run(root, cell, corner):
    """A cell at the model-check ramp on the model check's items: the very run test_model
    checks (cached in simcases; both modules are in one xdist group)."""
    res = sc.model_run(root, cell, corner)
    side, plots = sc.waves(root, sc.stem(cell, corner, [RAMP]))
    return res, side, plots


@pytest.fixture
def tt(root, cell):
    return _run(root, cell, "tt")


@sc.each_cell("sim")
def test_sidecar_format(tt, cell):
    """F and R (R of every cell an scrl_inv_1, its own extracted netlist), every device of
    each once, bodies on the supplies, a switch per channel-node pair, both pass gates onto
    Y, every inner node's voltage."""
    res, side, plots = tt
    mod = get(cell)
    assert set(side) == {"cell", "corner", "vdd", "plots", "power_clocks", "switches", "vth_table",
                         "results"}
    assert (side["cell"], side["corner"], side["vdd"]) == (cell, "tt", spec()["corners"]["tt"]["vdd_v"])
    assert side["plots"] == [{"ramp_ns": RAMP, "tick_s": RAMP * 1e-9, "cycles": len(sc.model_items(cell)),
                              "ticks_per_cycle": sequence.TICKS}]
    assert len(plots) == 1
    assert side["power_clocks"] == ["v(phi)", "v(phi_b)", "v(psi)", "v(psi_b)"]
    p = plots[0]
    for v in side["power_clocks"]:
        assert v in p
    rev = sequence.wiring(mod)["R"][0]
    assert rev == sequence.REVERSE_CELL == "scrl_inv_1"
    assert res["kit"] == mod.kit
    subs = {"xf": read_subckt(Path(res["netlist"]), cell),
            "xr": read_subckt(Path(res["reverse_netlist"]), rev)}
    for path in (res["netlist"], res["reverse_netlist"]):
        assert "schematic" not in Path(path).name
    assert (res["reverse_netlist"] == res["netlist"]) == (cell == rev)
    fets = [f for s in side["switches"] for f in s["fets"]]
    assert len(fets) == sum(len(s.fets) for s in subs.values())   # F and R, every device once
    assert len({f["name"] for f in fets}) == len(fets)
    for inst, sub in subs.items():
        assert sorted(f["name"] for f in fets if f["name"].startswith(inst + ".")) == \
            sorted(f"{inst}.{x['name']}".lower() for x in sub.fets)
    for s in side["switches"]:
        assert set(s) == {"name", "a", "b", "fets"}
        for node in (s["a"], s["b"]):
            assert node is None or node in p, node
        for f in s["fets"]:
            assert set(f) == {"name", "type", "gate", "body", "id"} and f["type"] in "np"
            assert f["gate"] in p and f["id"] in p
            assert f["id"].startswith("i(@m.") and f["id"].endswith("[id])")
            # bodies: VNB on the 0 V source, VPB on the vdd source
            assert f["body"] == {"n": "v(vss)", "p": "v(vdd)"}[f["type"]] and f["body"] in p
    # one switch = one unordered pair of channel nodes
    pairs = [frozenset((s["a"], s["b"])) for s in side["switches"]]
    assert len(pairs) == len(set(pairs))
    # the pass gates of F and R are each one switch of an nfet and a pfet, onto Y
    onto_y = [s for s in side["switches"] if "v(y)" in (s["a"], s["b"])]
    assert sorted(sorted(f["type"] for f in s["fets"]) for s in onto_y) == [["n", "p"], ["n", "p"]]
    assert sorted({f["name"].split(".")[0] for s in onto_y for f in s["fets"]}) == ["xf", "xr"]
    # every node voltage, inner nodes too, of F and of R
    for inst, sub in subs.items():
        for n in {n for n in sub.nodes if n not in sub.ports}:
            assert f"v({inst}.{n.lower()})" in p, (inst, n)
    assert side["results"]["ramps"][0]["e_item_fj"] == res["ramps"][0]["e_item_fj"]
    # no per-device threshold is saved: rule Q reads the table
    assert not [v for v in p if "[vth]" in v]


def _table_ok(table, corner, netlists):
    """The table: one entry per FET type of the netlists (F's and R's: one kind a type),
    its model and size, Vsb from below 0 to above vdd in even steps, |Vth| rising with Vsb
    (the body effect)."""
    vdd = spec()["corners"][corner]["vdd_v"]
    kinds = {}
    for path, name in netlists:
        for f in read_subckt(Path(path), name).fets:
            kind = (f["model"], float(f["params"]["w"]), float(f["params"]["l"]))
            assert kinds.setdefault(f["type"], kind) == kind, (path, f)
    assert set(table) == set(kinds) == {"n", "p"}
    n = bench.VTH_STEPS + 2 * bench.VTH_MARGIN_STEPS + 1
    step = vdd / bench.VTH_STEPS
    for t, tab in table.items():
        assert (tab["model"], tab["w"], tab["l"]) == kinds[t]
        assert (tab["vds"], tab["vgs"]) == (bench.VTH_VDS, pytest.approx(vdd / 2))
        vsb, vth = np.array(tab["vsb"]), np.array(tab["vth"])
        assert len(vsb) == len(vth) == n
        assert np.allclose(vsb, (np.arange(n) - bench.VTH_MARGIN_STEPS) * step, atol=1e-9)
        assert vsb[0] < 0 and vsb[-1] > vdd
        assert np.all(np.diff(vth) > 0) and 0.3 < vth[0] < 1.0 and vth[-1] - vth[0] > 0.1
    return table


def _nets(res, cell):
    return [(res["netlist"], cell), (res["reverse_netlist"], sequence.wiring(get(cell))["R"][0])]


@sc.each_cell("sim")
def test_vth_table(root, tt, cell):
    """The threshold table the bench measured in the run (spec [rules], rule Q) from F's and
    R's netlists, at tt and at ss (100 C, 1.6 V: its own steps, its own thresholds)."""
    res, side, _ = tt
    t_tt = _table_ok(side["vth_table"], "tt", _nets(res, cell))
    ss, side_ss, _ = _run(root, cell, "ss")
    t_ss = _table_ok(side_ss["vth_table"], "ss", _nets(ss, cell))
    for t in "np":
        at = {c: np.interp(0.5, tab[t]["vsb"], tab[t]["vth"]) for c, tab in (("tt", t_tt), ("ss", t_ss))}
        m = bench.VTH_MARGIN_STEPS
        print(f"{cell} {t}fet |Vth| at Vsb 0 / 0.5 V: tt {t_tt[t]['vth'][m]:.4f} / {at['tt']:.4f}, "
              f"ss {t_ss[t]['vth'][m]:.4f} / {at['ss']:.4f}")
        assert abs(at["tt"] - at["ss"]) > 1e-3


def test_fet_kinds_one_per_type(tmp_path):
    """The table's kinds come from the netlists; two nfet sizes are refused, in one cell or
    across F's and R's, a FET without a size too."""
    p = tmp_path / "k.spice"
    p.write_text(".subckt c A Y VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1\n.ends\n")
    assert bench.fet_kinds(read_subckt(p, "c")) == {
        "n": {"model": "sky130_fd_pr__nfet_01v8", "w": 0.42, "l": 0.15}}
    q = tmp_path / "r.spice"
    q.write_text(".subckt r A Y VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert set(bench.fet_kinds(read_subckt(p, "c"), read_subckt(q, "r"))) == {"n", "p"}
    q.write_text(".subckt r A Y VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.36 l=0.15\n.ends\n")
    with pytest.raises(LasplitError, match="nfets of two kinds"):
        bench.fet_kinds(read_subckt(p, "c"), read_subckt(q, "r"))
    p.write_text(".subckt c A Y VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                 "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n.ends\n")
    with pytest.raises(LasplitError, match="nfets of two kinds"):
        bench.fet_kinds(read_subckt(p, "c"))
    p.write_text(".subckt c A Y VSS\nX1 Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(LasplitError, match="has no w= and l="):
        bench.fet_kinds(read_subckt(p, "c"))


@sc.each_cell("sim")
def test_waveforms_are_the_sequence(tt, cell):
    """The sources in the raw file are sequence.levels at every boundary, AR too (the
    NAND2's R is fed !Y by a source of its own)."""
    res, side, plots = tt
    mod = get(cell)
    p = plots[0]
    T = side["plots"][0]["tick_s"]
    items = [tuple(it) for it in res["bits"]]
    lev = sequence.levels(mod, items, side["vdd"])
    assert set(bench.nodes(mod)) == set(lev) == set(sequence.sources(mod))
    for s, node in bench.nodes(mod).items():
        got = np.interp(np.arange(len(lev[s])) * T, p["time"], p[f"v({node})"])
        assert np.allclose(got, lev[s], atol=1e-6), s
    if sequence.reverse_input(mod) == sequence.REVERSE_INPUT:
        valid = sequence.INPUT_VALID[1]
        vdd = side["vdd"]
        assert [lev["AR"][c * sequence.TICKS + valid] for c in range(len(items))] == \
            [vdd * (1 - mod.function()(it)) for it in items]


@sc.each_cell("sim")
def test_energy_from_every_source(tt, cell):
    res, _, _ = tt
    mod = get(cell)
    (row,) = res["ramps"]
    assert list(row["sources_fj"]) == list(sequence.sources(mod)) + ["VDD", "VSS"]
    assert row["e_item_fj"] == pytest.approx(sum(row["sources_fj"].values()))
    assert set(row["inv_sources_fj"]) == set(mod.inputs) | {"VDD", "VSS"}
    assert row["inv_e_item_fj"] == pytest.approx(sum(row["inv_sources_fj"].values()))
    # the kit counterpart: about C*V^2/2 of the load and its own capacitance per item
    assert 0.5 < row["inv_e_item_fj"] / (10e-15 * 1.8 ** 2 * 1e15) < 1.5
    assert 0 < row["e_item_fj"] < row["inv_e_item_fj"] / 10
    assert row["ratio"] == pytest.approx(row["inv_e_item_fj"] / row["e_item_fj"])
    n, w = len(res["bits"]), len(sequence.data(mod))
    assert res["window_cycles"] == list(range(n - w, n)) and res["items"] == w
    assert row["levels_ok"], row["level_errors"]
    print(f"{cell} tt {RAMP:g} ns: {row['e_item_fj']:.4g} fJ an item, {mod.kit} "
          f"{row['inv_e_item_fj']:.4g} fJ, ratio {row['ratio']:.4g}")


@sc.each_cell("sim")
def test_energy_window_is_settled(root, tt, cell):
    """The same window (the last period of the data) after a shorter history (the last two
    periods of the run's items) gives the same energy per item."""
    res, _, _ = tt
    w = len(sequence.data(get(cell)))
    short_items = [tuple(it) for it in res["bits"][-2 * w:]]
    short = sc.run(root, cell, "tt", [RAMP], short_items, name=f"sim_tt_short_{cell}")
    assert short["window_cycles"] == list(range(w, 2 * w))
    assert short["ramps"][0]["e_item_fj"] == pytest.approx(res["ramps"][0]["e_item_fj"], rel=0.005)


def _patched_stimulus(folder, cell: str, fault: str) -> Path:
    """A deliberate test bug (tests/patches/stimulus/CELL_FAULT.patch) applied to a copy of
    the stimulus the bench writes for its default items."""
    clean = bench.write_stimulus(cell, folder / f"{cell}_clean.stim")
    return patches.apply(patches.path(f"stimulus/{cell}_{fault}.patch"), clean,
                         folder / f"{cell}_{fault}.stim")


@sc.each_cell("sim")
def test_stimulus_file_is_the_run(tmp_path, monkeypatch, cell):
    """The stimulus the bench writes reads back as the items and sequence.levels (units of
    vdd) it runs by default; run from that file, the bench makes the default run's deck
    (the decks kept as ngspice would be handed them, not run)."""
    mod = get(cell)
    path = bench.write_stimulus(cell, tmp_path / "s.stim")
    items, units = bench.read_stimulus(cell, path)
    assert items == sequence.items(mod)
    assert units == sequence.levels(mod, items, 1.0)
    vdd = spec()["corners"]["tt"]["vdd_v"]
    volts = sequence.levels(mod, items, vdd)
    assert all([u * vdd for u in units[s]] == volts[s] for s in units)     # to the bit
    decks = []

    def keep(deck, folder, name="run", op_fallback=False):
        decks.append(deck.replace(str(folder), "RUN_FOLDER"))      # each run's own folder
        raise LasplitError("deck kept, not run")
    monkeypatch.setattr(bench.ngspice, "run", keep)
    for kw in ({}, {"stimulus": path}):
        with pytest.raises(LasplitError, match="deck kept"):
            simulate(cell, "tt", [RAMP], tmp_path / "w", netlist="schematic",
                     build_dir=tmp_path / "build", name="same", **kw)
    assert len(decks) == 2 and decks[0] == decks[1]


@sc.each_cell("sim")
def test_patched_stimulus_plants_a_fault(root, tt, cell):
    """The deliberate test bug tests/patches/stimulus/CELL_no_psi.patch: PSI never splits,
    so R's pass gate hands Y to a neutral inner node."""
    good, _, _ = tt
    name = f"sim_fault_psi_{cell}"
    stim = _patched_stimulus(root / "stimulus", cell, "no_psi")
    res = simulate(cell, "tt", [RAMP], root / "waves", netlist=sc.NETLIST,
                   build_dir=root / "build", stimulus=stim, name=name)
    (row,) = res["ramps"]
    assert not row["levels_ok"]
    handed = {k for k in range(sequence.TICKS)       # R drives Y while Y should be valid
              if sequence.PASS_LOW[0] <= k <= sequence.PASS_LOW[1]
              and sequence.OUT_VALID[0] <= k <= sequence.OUT_VALID[1]}
    assert handed and {e["boundary"] % sequence.TICKS for e in row["level_errors"]} >= handed
    assert row["e_item_fj"] > 3 * good["ramps"][0]["e_item_fj"]
    side = json.loads((root / "waves" / f"{name}.json").read_text())
    assert side["cell"] == cell and len(raw.read_plots(root / "waves" / f"{name}.raw")) == 1
    assert side["results"]["stimulus"] == str(stim)
    print(f"{cell} tt {RAMP:g} ns, PSI never split: {row['e_item_fj']:.4g} fJ an item against "
          f"{good['ramps'][0]['e_item_fj']:.4g}, {row['n_level_errors']} level errors")


@sc.each_cell("sim")
def test_refusals(root, tmp_path, cell):
    sims = root / "build" / "sim"
    sims.mkdir(parents=True, exist_ok=True)
    before = set(sims.glob("*"))
    mod = get(cell)

    def run(**kw):
        args = dict(cell=cell, corner="tt", ramps_ns=[RAMP], out_dir=tmp_path,
                    netlist="schematic", build_dir=root / "build")
        args.update(kw)
        return simulate(**args)

    with pytest.raises(LasplitError, match="unknown netlist kind"):
        run(netlist="layout")
    with pytest.raises(LasplitError, match="netlist file not found"):
        run(netlist=tmp_path / "none.spice")
    with pytest.raises(LasplitError, match="ramps"):
        run(ramps_ns=[0])
    with pytest.raises(LasplitError, match="unknown corner"):
        run(corner="sf")
    with pytest.raises(LasplitError, match="unknown cell"):
        run(cell="scrl_nope_1")
    good = [sequence.data(mod)[-1]] + sequence.data(mod)
    assert window_problem(mod, good) is None              # just inside: accepted
    width = len(mod.inputs)
    for bad in ([(0,) * width, (2,) * width] + good,      # a bit that is no bit
                [(0,) * (width + 1)] + good,              # one bit too many
                [(0,) * (width - 1)] + good if width > 1 else [()] + good):   # one too few
        with pytest.raises(LasplitError, match="bits"):
            run(bits=bad)
    stims = tmp_path / "stimulus"
    whole = bench.write_stimulus(cell, stims / "whole.stim")
    with pytest.raises(LasplitError, match="bits or cycles"):
        run(stimulus=whole, cycles=3)                         # a file holds its items
    for fault, words in (("no_P_B", "sources"), (f"{mod.inputs[-1]}_short", "levels, ")):
        bad = _patched_stimulus(stims, cell, fault)
        with pytest.raises(LasplitError, match=f"stimulus {re.escape(str(bad))}: .*{words}"):
            run(stimulus=bad)
    with pytest.raises(LasplitError, match="stimulus file not found"):
        run(stimulus=stims / "none.stim")
    lines = whole.read_text().splitlines()
    for garbled in ([lines[0].replace(cell, "scrl_nope_1")] + lines[1:],      # another cell's
                    [lines[0], lines[1].replace("items ", "items 2")] + lines[2:],   # no bit
                    lines[:2] + [lines[2].replace(" 0.5", " 1.5", 1)] + lines[3:]):   # past vdd
        (stims / "garbled.stim").write_text("\n".join(garbled) + "\n")
        with pytest.raises(LasplitError, match="stimulus|bits"):
            run(stimulus=stims / "garbled.stim")
    with pytest.raises(LasplitError, match="load"):
        run(load_ff=-1)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(f".subckt {cell} A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(LasplitError, match="ports"):
        run(netlist=wrong)
    assert not list(tmp_path.glob("*.raw"))           # nothing half-written
    assert set(sims.glob("*")) == before               # nor a run folder left


def test_read_subckt_refuses_hierarchy(tmp_path):
    p = tmp_path / "h.spice"
    p.write_text(".subckt scrl_inv_1 A Y\nX1 A Y other_cell\n.ends\n")
    with pytest.raises(LasplitError, match="flat netlists"):
        read_subckt(p, sc.CELL)
    with pytest.raises(LasplitError, match="no .subckt"):
        read_subckt(p, "scrl_nand2_1")


def test_switches_join_resistor_subnodes(tmp_path):
    """Extracted R splits a net: FETs on sub-nodes of one net still form one switch; two
    instances keep their nodes apart."""
    p = tmp_path / "r.spice"
    p.write_text(".subckt c A Y VSS\nX1 YB.n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                 "X2 YB.n2 A Y VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                 "X3 Y A YB VSS sky130_fd_pr__pfet_01v8 w=1 l=1\n"
                 "R1 YB.n1 YB 1\nR2 YB YB.n2 2\n.ends\n")
    sub = read_subckt(p, "c")
    sw, saves = bench.switches({"xf": (sub, {"A": "a", "Y": "y", "VSS": "vss"})})
    assert sorted((s["a"], s["b"], len(s["fets"])) for s in sw) == [
        ("v(vss)", "v(xf.yb)", 1), ("v(xf.yb)", "v(y)", 2)]
    assert "@m.xf.x2.msky130_fd_pr__nfet_01v8[id]" in saves
    sw2, saves2 = bench.switches({"xf": (sub, {"A": "a", "Y": "y", "VSS": "vss"}),
                                  "xr": (sub, {"A": "ar", "Y": "y", "VSS": "vss"})})
    assert len(sw2) == 4 and len(saves2) == 6
    assert sorted((s["a"], s["b"]) for s in sw2 if "v(y)" in (s["a"], s["b"])) == [
        ("v(xf.yb)", "v(y)"), ("v(xr.yb)", "v(y)")]


@sc.each_cell("sim")
def test_refuses_an_unbalanced_energy_window(root, tmp_path, cell):
    """The energy is per item over a period of the data, the output alternating, that ends
    in the state it starts in: one item short, two equal outputs in the window, or a window
    the kit cell enters from another state, is refused before any run; a period with the
    state it ends in before it is accepted."""
    mod = get(cell)
    data = sequence.data(mod)
    assert window_problem(mod, [data[-1]] + data) is None
    assert window_problem(mod, 2 * data) is None
    twice = [data[-1], data[0], data[0]] + data[2:]        # the output stands still once
    before = [data[-2]] + data                              # entered from another state
    for items, why in ((data, "at least"), (twice, "alternate"), (before, "item before")):
        assert window_problem(mod, items) and why in window_problem(mod, items), items
        with pytest.raises(LasplitError, match="energy window"):
            simulate(cell, "tt", [RAMP], tmp_path, netlist="schematic", build_dir=root / "build",
                     bits=items)


# ngspice runs: every abort, error and failed measure is refused ---------------------

RC = "* rc\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n"
MEAS_OK = "meas tran tr trig v(b) val=0.2 rise=1 targ v(b) val=0.5 rise=1"


def rc_deck(*control: str, body: str = RC, stop: str = "3n") -> str:
    return body + "\n".join([".control", f"tran 10p {stop}", *control, "quit", ".endc", ".end", ""])


def test_ngspice_good_run_is_accepted(tmp_path):
    res = ngspice.run(rc_deck(MEAS_OK, "meas tran q integ v(b) from=0 to=2n", "let s = 2 * q",
                              "print s"), tmp_path, "good")
    assert set(res.measures) >= {"tr", "q", "s"} and res.measures["s"] == pytest.approx(2 * res.measures["q"])
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


@pytest.mark.parametrize("deck,words", [
    (rc_deck("meas tran tr trig v(b) val=0.2 rise=1 targ v(b) val=2 rise=1"), "a measure failed"),
    (rc_deck("meas tran f find v(b) at=5n"), "a measure failed"),
    (rc_deck("meas tran q integ v(b) from=2n to=1n"), "a measure failed"),          # from= nan
    (RC + ".tran 10p 3n\n.meas tran m trig v(b) val=0.2 rise=1 targ v(b) val=2 rise=1\n.end\n",
     "a measure failed"),
    (rc_deck("write out.raw v(b) v(nosuch)"), "aborted"),                            # Error during 'write'
    (rc_deck(MEAS_OK, "print nosuch"), "aborted"),                                   # is not available
    (rc_deck(MEAS_OK, body=RC + "X1 a b nosub\n"), "aborted"),                       # unknown subckt
    (rc_deck(MEAS_OK, body=RC + "B1 c 0 V = v(c) > 0.5 ? 0 : 1 + v(a)\nR2 c d 1k\nC2 d 0 1f\n"),
     "aborted"),                                                                     # timestep too small
])
def test_ngspice_refuses_a_broken_run(tmp_path, deck, words):
    with pytest.raises(LasplitError, match=words):
        ngspice.run(deck, tmp_path, "broken")


# The raw reader: ngspice's own files, binary and ascii; every cut refused -------------

@pytest.fixture(scope="module")
def rc_raws(tmp_path_factory):
    """Two transients written by ngspice to one file each, binary and ascii."""
    folder = tmp_path_factory.mktemp("raws")
    ngspice.run(rc_deck("set appendwrite", "set filetype=binary", "write rc_bin.raw v(a) v(b)",
                        "set filetype=ascii", "write rc_asc.raw v(a) v(b)", "destroy all",
                        "tran 10p 2n", "set filetype=binary", "write rc_bin.raw v(a) v(b)",
                        "set filetype=ascii", "write rc_asc.raw v(a) v(b)"), folder, "raws")
    return folder / "rc_bin.raw", folder / "rc_asc.raw"


def test_raw_reads_ngspice_binary_and_ascii(rc_raws):
    binary, ascii_ = (raw.read_plots(p) for p in rc_raws)
    assert len(binary) == len(ascii_) == 2
    assert [p["time"][-1] for p in binary] == pytest.approx([3e-9, 2e-9])
    for pb, pa in zip(binary, ascii_):
        assert list(pb) == list(pa) == ["time", "v(a)", "v(b)"]
        for k in pb:
            assert np.allclose(pb[k], pa[k], rtol=1e-14, atol=0), k


@pytest.mark.parametrize("kind", [0, 1])
@pytest.mark.parametrize("where", ["title", "variables", "values_start", "middle", "last_byte"])
def test_raw_refuses_a_cut_file(rc_raws, tmp_path, kind, where):
    """A file cut anywhere (in the header, in the variable list, in the data, by one byte)
    is a LasplitError naming the file, never a hang or a shorter plot."""
    data = rc_raws[kind].read_bytes()
    first = data.index(b"Title:", 10)                         # cut inside the second plot
    head = data.index(b"Variables:", first)
    cut = {"title": first + 4, "variables": data.index(b"v(a)", head) + 2,
           "values_start": data.index(b"\n", data.index(b"Binary:" if kind == 0 else b"Values:", first)) + 1,
           "middle": (first + len(data)) // 2 + 5, "last_byte": len(data) - (1 if kind == 0 else 3)}[where]
    bad = tmp_path / "cut.raw"
    bad.write_bytes(data[:cut])
    with pytest.raises(LasplitError, match="corrupt waveform file .*cut.raw"):
        raw.read_plots(bad)


# gmin: every deck that loads the kit's models sets the spec's [sim] gmin_s -----------

def test_header_sets_the_spec_gmin():
    hdr = ngspice.header("tt")
    assert f"gmin={spec()['sim']['gmin_s']:g}" in hdr
    ngspice.check_gmin(hdr, "header")


@pytest.mark.parametrize("edit,ok", [
    (lambda h: h, True),
    (lambda h: h.replace(f"gmin={ngspice.GMIN:g}", ""), False),                   # default 1e-12
    (lambda h: h.replace(f"gmin={ngspice.GMIN:g}", "gmin=1e-12"), False),
    (lambda h: h.replace(f"gmin={ngspice.GMIN:g}", "gmin=1.1e-15"), False),
    (lambda h: h + ".options gmin=1e-15\n", False),                              # set twice
])
def test_a_deck_without_the_spec_gmin_is_refused(tmp_path, edit, ok):
    deck = edit(ngspice.header("tt")) + rc_deck("print v(b)")
    if ok:
        ngspice.check_gmin(deck, "case")
    else:
        with pytest.raises(LasplitError, match="gmin"):
            ngspice.run(deck, tmp_path, "nogmin")


@sc.each_cell("sim")
def test_two_runs_of_one_cell_and_corner_do_not_collide(root, tt, tmp_path, cell):
    """Two `lasplit sim` of one cell and corner at once, on one build folder and one
    output folder: each runs in a folder of its own, both finish, the waves are whole."""
    import subprocess
    import sys
    args = [sys.executable, "-m", "lasplit", "sim", cell, "--corner", "tt", "--ramps", "20n",
            "--out", str(tmp_path / "waves"), "--build", str(root / "build")]
    before = set((root / "build" / "sim").glob(f"{cell}_tt.*"))
    procs = [subprocess.Popen(args, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
             for _ in range(2)]
    outs = [p.communicate() for p in procs]
    assert [p.returncode for p in procs] == [0, 0], outs
    side = json.loads((tmp_path / "waves" / f"{cell}_tt.json").read_text())
    assert side["cell"] == cell
    assert len(raw.read_plots(tmp_path / "waves" / f"{cell}_tt.raw")) == len(side["plots"]) == 1
    assert set((root / "build" / "sim").glob(f"{cell}_tt.*")) == before   # theirs removed


@pytest.mark.parametrize("line,fallback,ok", [
    ("Warning: source stepping failed", False, False),
    ("Note: Transient op started", False, False),
    ("Warning: source stepping failed", True, True),     # a cycle run: its start is not read
    ("Warning: Dynamic gmin stepping failed", False, True),   # source stepping then mends it
    ("Note: Starting source stepping", False, True),
])
def test_an_operating_point_by_fallback_is_refused(line, fallback, ok):
    """ngspice finds an operating point it could not by Newton, gmin or source stepping
    by a pseudo-transient, and says so only in these words: refused unless the run
    reads nothing of its start; a gmin stepping that source stepping mends is a true
    operating point."""
    log = f"Circuit: x\n{line}\nDoing analysis at TEMP = 25.000000\n"
    if ok:
        ngspice.check(log, "case", fallback)
    else:
        with pytest.raises(LasplitError, match="operating point did not converge"):
            ngspice.check(log, "case", fallback)
