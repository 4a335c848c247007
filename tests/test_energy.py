"""Gate 5: energy against ramp time, E(T) = a*T^n + b + c*T, and the conventional ratio.

`lasplit sim CELL` for every registered cell over the spec's energy_sweep_ns at tt,
reference load, extracted netlist, every run checked; the fitted n within the
tolerance the datasheet states (energy.TOLERANCE, never wider than the spec's
exponent_tolerance_max); the cell's kit counterpart (inv_1, nand2_1) measured in the
same run and the ratio reported. The library's ratio goal is scrl_inv_1's against
inv_1 only. The fit is tested on synthetic data, a case just past each limit beside
one just inside.
"""
from __future__ import annotations

import re
import time

import numpy as np
import pytest

import simcases as sc
from conftest import REPO
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import energy
from lasplit.spec import spec

SWEEP = spec()["waveform"]["energy_sweep_ns"]
TARGET = spec()["energy"]["exponent_target"]
TOL_MAX = spec()["energy"]["exponent_tolerance_max"]


def synthetic(n, a=4.0, b=0.014, c=2.7e-4):
    T = np.array(SWEEP, dtype=float)
    return T, a * T ** n + b + c * T


@pytest.mark.parametrize("n", [-0.885, -1.0, -0.6, -1.4])
def test_fit_recovers_exponent(n):
    T, E = synthetic(n)
    f = energy.fit(T, E)
    assert f.n == pytest.approx(n, abs=1e-4)
    assert (f.a, f.b, f.c) == pytest.approx((4.0, 0.014, 2.7e-4), rel=1e-3)
    assert f.residual < 1e-6
    assert f(T) == pytest.approx(E, rel=1e-6)


def test_fit_with_noise_is_deterministic():
    T, E = synthetic(-0.9)
    rng = np.random.default_rng(130)
    E = E * np.exp(rng.normal(0, 0.01, len(E)))
    f1, f2 = energy.fit(T, E), energy.fit(T, E)
    assert f1 == f2
    assert abs(f1.n + 0.9) < 0.05 and 0.005 < f1.residual < 0.02


@pytest.mark.parametrize("tol", [TOL_MAX, energy.TOLERANCE])
@pytest.mark.parametrize("side", [-1, 1])
def test_exponent_limits(tol, side):
    """Just past the tolerance (each side) is out; just inside passes."""
    for delta, ok in ((tol + 0.01, False), (tol - 0.01, True)):
        f = energy.fit(*synthetic(TARGET + side * delta))
        assert energy.within(f.n, tol) is ok, (tol, side, delta, f.n)


def test_tolerance_never_wider_than_spec():
    assert energy.TOLERANCE <= TOL_MAX
    assert energy.TARGET == TARGET
    with pytest.raises(LasplitError, match="wider than the spec"):
        energy.within(-1.0, TOL_MAX + 0.01)


def test_fit_refuses_bad_input():
    with pytest.raises(LasplitError, match="at least 4"):
        energy.fit([1, 2, 3], [1, 1, 1])
    with pytest.raises(LasplitError, match="positive"):
        energy.fit([1, 2, 3, 4], [1, 1, -1, 1])
    with pytest.raises(LasplitError, match="distinct"):
        energy.fit([1, 2, 2, 4], [1, 1, 1, 1])


@pytest.fixture
def sweep(tmp_path_factory, cell):
    t0 = time.monotonic()
    out = sc.sweep(sc.base(tmp_path_factory), cell)
    print(out[0], f"sweep took {time.monotonic() - t0:.1f} s")
    return out


@sc.each_cell("sim_energy")
def test_sweep_exponent(sweep, cell):
    out, side = sweep
    res = side["results"]
    assert side["cell"] == cell and "schematic" not in res["netlist"]
    assert [r["ramp_ns"] for r in res["ramps"]] == SWEEP
    assert [p["ramp_ns"] for p in side["plots"]] == SWEEP
    assert res["load_ff"] == spec()["waveform"]["reference_load_ff"]
    f = res["fit"]
    assert f is not None and "fit E = a*T^n + b + c*T" in out
    assert f["residual"] < 0.05, f
    assert energy.within(f["n"]), (f"{cell}: fitted exponent {f['n']:.3f} is not within "
                                   f"{energy.TOLERANCE} of {TARGET}: {f}")
    assert f["within"] is True


@sc.each_cell("sim_energy")
def test_sweep_conventional_ratio(sweep, cell):
    """The kit counterpart of the cell in the same run: the ratio per item at every ramp
    is reported (printed and in `lasplit sim`'s table) and above 1."""
    out, side = sweep
    kit = get(cell).kit
    assert side["results"]["kit"] == kit and kit.replace("sky130_fd_sc_hd__", "") + " fJ" in out
    for row in side["results"]["ramps"]:
        assert row["inv_e_item_fj"] > 0 and row["e_item_fj"] > 0
        assert row["ratio"] == pytest.approx(row["inv_e_item_fj"] / row["e_item_fj"])
        assert row["ratio"] > 1, row
        assert f"{row['ramp_ns']:g}" in out
        print(f"{cell} {row['ramp_ns']:>5g} ns: {row['e_item_fj']:.4g} fJ an item, {kit} "
              f"{row['inv_e_item_fj']:.4g} fJ, ratio {row['ratio']:.4g}")
    # the conventional figure does not depend on the SCRL ramp (same edge, same load)
    inv = [r["inv_e_item_fj"] for r in side["results"]["ramps"]]
    assert max(inv) / min(inv) < 1.1


# The library's ratio goal (spec [energy] ratio_goal): met, or a row of UNMET.md --------

GOALS = list(zip(spec()["energy"]["ratio_goal_ramps_ns"], spec()["energy"]["ratio_goal"]))


def unmet_rows(text: str) -> list[list[str]]:
    """The rows of UNMET.md's table (below its header and separator), as cells."""
    table = [ln for ln in text.splitlines() if ln.startswith("|")]
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in table[2:]]


def goal_problems(ratios: dict[float, float], unmet_text: str) -> list[str]:
    """A goal met has no row in UNMET.md; a goal missed has one, naming its ramp and
    holding the measured ratio (within 1 %)."""
    out = []
    rows = unmet_rows(unmet_text)
    for ramp, goal in GOALS:
        got = ratios[ramp]
        mine = [r for r in rows if f"ratio at {ramp:g} ns" in r[0]]
        if got >= goal and mine:
            out.append(f"{ramp:g} ns: ratio {got:.4g} meets {goal}x, but UNMET.md still holds {mine[0]}")
        elif got < goal:
            shown = [float(x) for r in mine for x in re.findall(r"([\d.]+)\s*x", r[2])]
            if not mine or not any(abs(x - got) <= 0.01 * got for x in shown):
                out.append(f"{ramp:g} ns: ratio {got:.4g} misses {goal}x and UNMET.md has no row "
                           f"'ratio at {ramp:g} ns' with the measured value")
    return out


@sc.each_cell("sim_energy", cells=[sc.CELL])
def test_ratio_goal_met_or_unmet(sweep, cell):
    """kit inv_1 / scrl_inv_1 per item, extracted, tt, reference load, at the spec's goal
    ramps: at least the goal, or a row of UNMET.md with the measured ratio. The goal is
    the reference cell's only (spec [energy])."""
    _, side = sweep
    assert (cell, side["results"]["kit"]) == ("scrl_inv_1", "sky130_fd_sc_hd__inv_1")
    ratios = {r["ramp_ns"]: r["ratio"] for r in side["results"]["ramps"]}
    for ramp, goal in GOALS:
        print(f"ratio at {ramp:g} ns: {ratios[ramp]:.4g}x (goal {goal}x)")
    assert goal_problems(ratios, (REPO / "UNMET.md").read_text()) == []


HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"


@pytest.mark.parametrize("ratios,rows,ok", [
    ({20: 50.1, 200: 201.0}, "", True),                                   # just inside each
    ({20: 49.9, 200: 201.0}, "", False),                                  # just past, no row
    ({20: 50.1, 200: 199.0}, "", False),
    ({20: 49.9, 200: 201.0}, "| energy ratio at 20 ns | >= 50x | 49.9x | x |\n", True),
    ({20: 49.9, 200: 201.0}, "| energy ratio at 20 ns | >= 50x | 45.0x | x |\n", False),  # stale value
    ({20: 50.1, 200: 201.0}, "| energy ratio at 20 ns | >= 50x | 49.9x | x |\n", False),  # met: row leaves
])
def test_ratio_goal_gate(ratios, rows, ok):
    assert GOALS == [(20, 50), (200, 200)]
    assert (goal_problems(ratios, HEAD + rows) == []) is ok
