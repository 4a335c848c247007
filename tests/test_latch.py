"""The transient proof of the SCRL latch scrl_tgl_1 on its bench (lasplit.sim.latch_bench):
the extracted cell at tt, ss and ff at the spec's audit ramps (20 and 200 ns), the planted
faults its verdict must catch, and its energy against the kit's latch.

A run's verdict (verdict()) has five terms, each the list of what missed:
- data: the run passes both data, 1 and 0, forward;
- cycle: at every read boundary each gate (F, F_B, R, R_B) stands where the cycle puts
  it (latch.symbols): both gates off at the rest that starts a cycle and at the end of
  the hold (Y held with both gates off), F on at the end of its flat, R on at the end of
  its (Y taken over by AR and returned to vdd/2);
- levels: Y at every read boundary (latch.read_boundaries) against latch.expected_y in
  the spec's [levels] bands;
- turn_on: the voltage across each transmission gate as its gate starts to turn on
  (|AF - Y| for F, |AR - Y| for R), every cycle, within the spec's [rules] event_v;
- audit: lasplit.sim.rules.audit of the same waves from the first data cycle on
  (FIRST_CYCLE: the bench's lead rest cycle starts from the operating point, as the
  gates' audit starts from their second cycle): no spark, squelch or fight reported.
Every term reads the data cycles (the bench reads nothing of its lead).

The planted faults are patches under tests/patches/netlist/ (their first lines say what
each breaks), applied by tests/patches.py (strict: the hunks must stand in the source at
their lines) to a copy of the cell's schematic netlist and run at tt: each must fail the
levels, the turn-on voltage and the audit. The unpatched copy, run the same way, passes
every term: the faults fail by their patches.

Every run is made once per test run (tests/simcache.py: the same deck, one ngspice
session, whichever worker asks first); each test process has its own folder.
"""
from __future__ import annotations

import functools
import json
import re
from pathlib import Path

import numpy as np
import pytest

import patches
import simcache
from conftest import run_lasplit
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import energy, latch, latch_bench, raw, rules
from lasplit.sim import levels as lv
from lasplit.spec import spec
from lasplit.spec import vdd as corner_vdd

CELL = "scrl_tgl_1"
NETLIST = "extracted"
CORNERS = list(spec()["signoff"]["liberty_corners"])            # tt, ss, ff
RAMPS = [float(r) for r in spec()["rules"]["audit_ramps_ns"]]     # 20, 200
FIRST_CYCLE = latch_bench.LEAD      # the first data cycle: the bench's lead cycles are at rest
EVENT_V = spec()["rules"]["event_v"]
TERMS = ("data", "cycle", "levels", "turn_on", "audit")
PATCHES = Path(__file__).resolve().parent / "patches" / "netlist"
FAULTS = {"f_r_swapped": "scrl_tgl_1_f_r_swapped.patch",
          "f_fb_swapped": "scrl_tgl_1_f_fb_swapped.patch"}
FAULT_CORNER = "tt"


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    """This test process's folder (build, run folders, waves)."""
    simcache.configure(tmp_path_factory)
    return tmp_path_factory.mktemp("latch")


# --- runs ---------------------------------------------------------------------------

@functools.cache
def _run(root: Path, corner: str, netlist, name: str) -> tuple[dict, rules.Report, rules.Report]:
    """The latch's bench at RAMPS (its ngspice session once per test run), and the audit
    of its waves from FIRST_CYCLE on and from the first cycle (for the report)."""
    with simcache.shared():
        res = latch_bench.simulate(CELL, corner, RAMPS, root / "waves", netlist=netlist,
                                   build_dir=root / "build", name=name)
    path = root / "waves" / f"{name}.raw"
    return res, rules.audit(path, FIRST_CYCLE), rules.audit(path)


def proof_run(root: Path, corner: str):
    return _run(root, corner, NETLIST, f"latch_{CELL}_{corner}")


def schematic_copy(root: Path, fault: str | None) -> Path:
    """A copy of the cell's schematic netlist, the fault's patch applied (None: unpatched)."""
    from lasplit.signoff.extract import netlist
    src = netlist(CELL, "schematic", root / "build")
    dst = root / "faults" / (fault or "good") / src.name
    if fault is None:
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(src.read_text())
        return dst
    return patches.apply(PATCHES / FAULTS[fault], src, dst)


def fault_run(root: Path, fault: str | None):
    path = schematic_copy(root, fault)
    return _run(root, FAULT_CORNER, path, f"latch_{CELL}_{FAULT_CORNER}_{fault or 'good'}")


# --- the verdict ----------------------------------------------------------------------

def cycle_misses(res: dict, plots: list[dict], vdd: float) -> list[str]:
    """Each gate's level at every read boundary against the cycle's symbols."""
    mod = get(CELL)
    items = [tuple(b) for b in res["bits"]]
    lead = res["lead_cycles"]
    src = latch_bench.nodes(mod)
    out = []
    for row, p in zip(res["ramps"], plots):
        T = row["ramp_ns"] * 1e-9
        for c, it in enumerate(items, start=lead):
            syms = latch.symbols(mod, it)
            for k in latch.READ:
                for g in latch.GATES:
                    port = mod.port({"F": "fwd_gate", "F_B": "fwd_gate_b", "R": "rev_gate",
                                     "R_B": "rev_gate_b"}[g])
                    v = float(np.interp((c * latch.TICKS + k) * T, p["time"], p[f"v({src[port]})"]))
                    if not lv.matches(v, vdd, syms[port][k]):
                        out.append(f"{row['ramp_ns']:g} ns: {port} reads {v:.3g} V at cycle {c} "
                                   f"boundary {k}, want {syms[port][k]}")
    return out


def verdict(res: dict, rep: rules.Report, plots: list[dict], vdd: float) -> dict[str, list[str]]:
    """The run's misses per term (TERMS): an empty list is a term met."""
    out: dict[str, list[str]] = {t: [] for t in TERMS}
    bits = {b for (b,) in res["bits"]}
    if bits != {0, 1}:
        out["data"].append(f"the run passes {sorted(bits)}, not both 0 and 1")
    if len(res["ramps"]) != len(RAMPS) or len(plots) != len(RAMPS):
        out["data"].append(f"{len(res['ramps'])} ramps read, {len(RAMPS)} wanted")
    out["cycle"] = cycle_misses(res, plots, vdd)
    for row in res["ramps"]:
        if not row["levels_ok"] or row["n_level_errors"]:
            out["levels"] += [f"{row['ramp_ns']:g} ns: Y {e['v']:.3g} V at boundary {e['boundary']}, "
                              f"want {e['want']}" for e in row["level_errors"]]
        bad = latch_bench.turn_on_problems(row["turn_ons"], EVENT_V)
        out["turn_on"] += [f"{row['ramp_ns']:g} ns: {x['gate']} turns on across {x['v']:.3g} V "
                           f"in cycle {x['cycle']}" if x.get("gate") else x["problem"] for x in bad]
    audited = [p.ramp_ns for p in rep.plots if p.audited]
    if sorted(audited) != sorted(RAMPS):
        out["audit"].append(f"audited ramps {audited}, wanted {RAMPS}")
    out["audit"] += [e.line() for e in rep.events]
    return out


def figures(res: dict, rep: rules.Report, rep0: rules.Report) -> list[str]:
    """Every figure of a run, in lines: per ramp, Y at each read boundary of each bit
    (the range over the cycles that pass it), the largest turn-on voltage of each gate,
    the energies, and the audit's largest S, Q and H (from FIRST_CYCLE on, and from the
    lead cycle)."""
    lines = []
    bits = [b for (b,) in res["bits"]]
    lead = res["lead_cycles"]
    for row in res["ramps"]:
        y = row["y_boundaries_v"]
        reads = []
        for bit in (1, 0):
            for k in latch.READ:
                vs = [y[c * latch.TICKS + k] for c, b in enumerate(bits, start=lead) if b == bit]
                reads.append(f"{bit}@{k} {min(vs):.4f}..{max(vs):.4f}")
        lines.append(f"  {row['ramp_ns']:g} ns  Y V: " + ", ".join(reads))
        lines.append(f"  {row['ramp_ns']:g} ns  turn-on mV: "
                     + ", ".join(f"{g} {v * 1e3:.2f}" for g, v in row["turn_on_max_v"].items())
                     + f"  E/item {row['e_item_fj']:.4g} fJ, kit {row['inv_e_item_fj']:.4g} fJ, "
                       f"ratio {row['ratio']:.4g}")
        for name, r in ((f"from cycle {FIRST_CYCLE}", rep), ("from cycle 0", rep0)):
            parts = []
            for rule in rules.RULES:
                e = r.largest(rule, row["ramp_ns"])
                parts.append(f"{rule} {e.value:.4g} {e.unit} ({e.switch})" if e else f"{rule} none")
            lines.append(f"  {row['ramp_ns']:g} ns  audit {name}: " + "; ".join(parts)
                         + f"; {len([e for e in r.events if e.ramp_ns == row['ramp_ns']])} reported")
    return lines


# --- unit cases (no simulation) ---------------------------------------------------------

def _plot(delta_f: float, cycles: int = 1, T: float = 1e-9) -> dict:
    t = np.linspace(0, cycles * latch.TICKS * T, cycles * latch.TICKS * 10 + 1)
    return {"time": t, "v(y)": np.full_like(t, 0.9), "v(af)": np.full_like(t, 0.9 + delta_f),
            "v(ar)": np.full_like(t, 0.9)}


def test_turn_on_limit_both_sides_and_garbled():
    """A turn-on just inside event_v passes, just past it (or NaN) fails; waves without Y
    are refused; no turn-on read at all is a miss."""
    mod = get(CELL)
    inside = latch_bench.turn_on_volts(mod, _plot(EVENT_V * 0.999), 1e-9, 1)
    assert [x["gate"] for x in inside] == ["F", "R"]
    assert inside[0]["v"] == pytest.approx(EVENT_V * 0.999) and inside[1]["v"] == pytest.approx(0)
    assert latch_bench.turn_on_problems(inside, EVENT_V) == []
    for d in (EVENT_V * 1.001, -EVENT_V * 1.001):
        past = latch_bench.turn_on_volts(mod, _plot(d), 1e-9, 1)
        assert [x["gate"] for x in latch_bench.turn_on_problems(past, EVENT_V)] == ["F"]
    with pytest.raises(LasplitError, match="finite"):
        latch_bench.turn_on_volts(mod, _plot(float("nan")), 1e-9, 1)
    nan = [{"gate": "F", "v": float("nan"), "cycle": 0}]
    assert latch_bench.turn_on_problems(nan, EVENT_V) == nan
    assert latch_bench.turn_on_problems([], EVENT_V)
    garbled = _plot(0.0)
    del garbled["v(y)"]
    with pytest.raises(LasplitError, match="v\\(y\\)"):
        latch_bench.turn_on_volts(mod, garbled, 1e-9, 1)
    with pytest.raises(LasplitError, match="before"):
        latch_bench.turn_on_volts(mod, _plot(0.0), 1e-9, 2)     # waves shorter than 2 cycles


def _ideal(bits: list[int], vdd: float, T: float, gate_edit=None) -> tuple[dict, list[dict]]:
    """A run's results and plot with every source and Y at the cycle's own levels (the
    lead, then `bits`); gate_edit(levels) may move a gate's levels first."""
    mod = get(CELL)
    run, kit_bits = latch_bench.run_of([(b,) for b in bits])
    lev = latch.levels(mod, run, vdd)
    if gate_edit:
        gate_edit(lev)
    n = len(run) * latch.TICKS
    t = np.linspace(0, n * T, n * 20 + 1)
    kb = np.arange(n + 1) * T
    plot = {"time": t, **{f"v({s.lower()})": np.interp(t, kb, v) for s, v in lev.items()}}
    syms = latch_bench.expected_y(mod, run) + ["N"]
    plot["v(y)"] = np.interp(t, kb, [{"0": 0.0, "1": vdd, "N": vdd / 2}[x] for x in syms])
    plot["v(qk)"] = np.interp(t, kb, np.repeat([b * vdd for b in kit_bits] + [kit_bits[-1] * vdd],
                                               [latch.TICKS] * len(kit_bits) + [1]))
    res = {"bits": [[b] for b in bits], "lead_cycles": latch_bench.LEAD,
           "ramps": [{"ramp_ns": T * 1e9}]}
    return res, [plot]


def test_cycle_term_and_kit_reference_both_sides():
    """The verdict's cycle term: the ideal cycle meets it; a gate just inside the full
    swing band at a read boundary passes, just past it misses, a missing gate vector
    fails. The kit latch's Q: its bits pass, a Q just past the band at an item's end is
    refused (no comparison against a latch that did not latch)."""
    vdd, T, bits = 1.8, 20e-9, [1, 0, 1, 0]
    res, plots = _ideal(bits, vdd, T)
    assert cycle_misses(res, plots, vdd) == []
    swing = (1 - spec()["levels"]["full_swing_min"]) * vdd
    k = (latch_bench.LEAD + 1) * latch.TICKS + latch.HELD[1]   # both gates off: F at 0

    def moved(by):
        def edit(lev):
            lev["F"][k] = by
        return edit
    assert cycle_misses(*_ideal(bits, vdd, T, moved(swing * 0.99)), vdd) == []
    miss = cycle_misses(*_ideal(bits, vdd, T, moved(swing * 1.01)), vdd)
    assert len(miss) == 1 and "F reads" in miss[0]
    del plots[0]["v(r_b)"]
    with pytest.raises(KeyError):
        cycle_misses(res, plots, vdd)
    _, (plot,) = _ideal(bits, vdd, T)
    run, kit_bits = latch_bench.run_of([(b,) for b in bits])
    assert latch_bench.kit_q(plot, kit_bits, vdd, T) == pytest.approx([b * vdd for b in kit_bits])
    end = (latch_bench.LEAD + 1) * latch.TICKS + latch.TICKS - 1      # the end of item 1 (a 0)
    for by, ok in ((swing * 0.99, True), (swing * 1.01, False)):
        q = plot["v(qk)"].copy()
        q[np.argmin(np.abs(plot["time"] - end * T))] = by
        if ok:
            latch_bench.kit_q({**plot, "v(qk)": q}, kit_bits, vdd, T)
        else:
            with pytest.raises(LasplitError, match="did not take its data"):
                latch_bench.kit_q({**plot, "v(qk)": q}, kit_bits, vdd, T)


def test_items_and_window():
    """The default run: three periods of 1, 0; a window that does not alternate, or does
    not follow its last item, or is too short, is refused."""
    mod = get(CELL)
    items = latch_bench.items_of(mod)
    assert items == [(1,), (0,)] * 3 and latch_bench.window_problem(mod, items) is None
    assert "alternate" in latch_bench.window_problem(mod, [(0,), (1,), (1,)])
    assert "not the last" in latch_bench.window_problem(mod, [(1,), (1,), (0,)])
    assert "needed" in latch_bench.window_problem(mod, [(1,), (0,)])
    with pytest.raises(LasplitError):
        latch_bench.items_of(mod, [(1, 0)])
    with pytest.raises(LasplitError, match="not a latch"):
        latch_bench.simulate("scrl_inv_1", "tt", RAMPS, Path("/nonexistent"))


def test_fault_patches_say_they_are_test_bugs():
    """Each fault's patch is a deliberate test bug of one file (tests/patches.py reads its
    header and hunks; tests/test_patches.py holds the applier strict)."""
    for name in FAULTS.values():
        assert patches.header(PATCHES / name)[0].startswith("# Deliberate test bug: "), name
        assert patches.hunks(PATCHES / name), name


# --- the transient proof -----------------------------------------------------------------

EACH_CORNER = pytest.mark.parametrize("corner", [
    pytest.param(c, id=c, marks=pytest.mark.xdist_group(f"latch_{c}")) for c in CORNERS])


@EACH_CORNER
def test_proof(root, corner):
    """The extracted latch at `corner`, 20 and 200 ns: every term of the verdict met."""
    res, rep, rep0 = proof_run(root, corner)
    side, plots = _waves(root, f"latch_{CELL}_{corner}")
    print(f"\n{CELL} {corner} ({res['netlist']}):")
    print("\n".join(figures(res, rep, rep0)))
    assert "schematic" not in Path(res["netlist"]).name
    got = verdict(res, rep, plots, corner_vdd(corner))
    assert got == {t: [] for t in TERMS}, {t: m[:4] for t, m in got.items() if m}


def _waves(root: Path, name: str) -> tuple[dict, list[dict]]:
    return (json.loads((root / "waves" / f"{name}.json").read_text()),
            raw.read_plots(root / "waves" / f"{name}.raw"))


@pytest.mark.xdist_group("latch_tt")
def test_sidecar_is_the_latch(root):
    """The audit's switches are the two transmission gates (an nfet and a pfet each, AF to
    Y and AR to Y, bodies on the 0 V and vdd sources); the power-clocks are AF and AR;
    `lasplit rules` audits the waves (exit 0) as the test's audit does."""
    res, rep, _ = proof_run(root, "tt")
    side, plots = _waves(root, f"latch_{CELL}_tt")
    assert side["power_clocks"] == ["v(af)", "v(ar)"]
    assert side["plots"] == [{"ramp_ns": r, "tick_s": r * 1e-9, "cycles": len(res["bits"]) + FIRST_CYCLE,
                              "ticks_per_cycle": latch.TICKS} for r in RAMPS]
    got = sorted((tuple(sorted((s["a"], s["b"]))), tuple(sorted(f["type"] for f in s["fets"])))
                 for s in side["switches"])
    assert got == [(("v(af)", "v(y)"), ("n", "p")), (("v(ar)", "v(y)"), ("n", "p"))]
    for s in side["switches"]:
        for f in s["fets"]:
            assert f["body"] == {"n": "v(vss)", "p": "v(vdd)"}[f["type"]]
            assert f["gate"] in plots[0] and f["id"] in plots[0]
    proc = run_lasplit("rules", root / "waves" / f"latch_{CELL}_tt.raw")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "0 event(s) reported" in proc.stdout


# --- the planted faults ----------------------------------------------------------------

@pytest.mark.xdist_group("latch_faults")
@pytest.mark.parametrize("fault", [None, *FAULTS], ids=["unpatched", *FAULTS])
def test_planted_fault_fails_the_verdict(root, fault):
    """Each fault (a patch applied to a copy of the schematic netlist) fails the verdict's
    levels, turn-on and audit terms at tt; the unpatched copy meets every term."""
    res, rep, rep0 = fault_run(root, fault)
    side, plots = _waves(root, f"latch_{CELL}_{FAULT_CORNER}_{fault or 'good'}")
    got = verdict(res, rep, plots, corner_vdd(FAULT_CORNER))
    print(f"\n{CELL} {FAULT_CORNER} {fault or 'unpatched'} copy of the schematic:")
    print("\n".join(figures(res, rep, rep0)))
    print("  failed terms: " + (", ".join(f"{t} ({len(m)})" for t, m in got.items() if m) or "none"))
    if fault is None:
        assert got == {t: [] for t in TERMS}, {t: m[:4] for t, m in got.items() if m}
    else:
        assert [t for t in TERMS if got[t]] == ["levels", "turn_on", "audit"], got


# --- energy --------------------------------------------------------------------------

@pytest.mark.xdist_group("latch_energy")
def test_energy_sweep(root):
    """`lasplit sim scrl_tgl_1` over the spec's energy sweep at tt and the reference load,
    extracted: the exit status its results call for, the fit's exponent within the stated
    tolerance, and at the audit ramps the latch below the kit's latch per item."""
    from lasplit.cli import sim_verdict
    ramps = spec()["waveform"]["energy_sweep_ns"]
    load = spec()["waveform"]["reference_load_ff"]
    out = root / "sweep"
    proc = run_lasplit("sim", CELL, "--corner", "tt", "--ramps", ",".join(f"{r:g}n" for r in ramps),
                       "--load", load, "--out", out, "--build", root / "build")
    print("\n" + proc.stdout)
    assert proc.returncode in (0, 1), proc.stderr
    side = json.loads((out / f"{CELL}_tt.json").read_text())
    res = side["results"]
    assert proc.returncode == sim_verdict(res)[0], proc.stdout
    assert [r["ramp_ns"] for r in res["ramps"]] == ramps and res["load_ff"] == load
    fit = res["fit"]
    assert fit is not None and fit["within"] and energy.within(fit["n"]), fit
    for row in res["ramps"]:
        if row["ramp_ns"] in RAMPS:
            assert row["levels_ok"] and row["turn_on_ok"], row["ramp_ns"]
            assert 0 < row["e_item_fj"] < row["inv_e_item_fj"], row
