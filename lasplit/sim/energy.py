"""The energy fit of the spec [energy]: E(T) = a*T^n + b + c*T, least squares on log E.

a*T^n is the adiabatic term, b a floor that does not fall with T, c*T leakage over
the cycle. b and c are held >= 0 and a > 0. TOLERANCE is the exponent tolerance the
datasheet states (no wider than the spec's exponent_tolerance_max).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

from lasplit.errors import LasplitError
from lasplit.spec import spec

TARGET = spec()["energy"]["exponent_target"]
TOLERANCE_MAX = spec()["energy"]["exponent_tolerance_max"]
TOLERANCE = 0.15          # the datasheet's stated tolerance on n
assert TOLERANCE <= TOLERANCE_MAX


@dataclass
class Fit:
    a: float
    n: float
    b: float
    c: float
    residual: float       # rms of log(model) - log(E)

    def as_dict(self) -> dict:
        return asdict(self)

    def __call__(self, T):
        T = np.asarray(T, dtype=float)
        return self.a * T ** self.n + self.b + self.c * T


def fit(T_ns, E) -> Fit:
    """Fit E(T) = a*T^n + b + c*T (T in ns, E in any unit > 0) by least squares on log E."""
    T = np.asarray(T_ns, dtype=float)
    E = np.asarray(E, dtype=float)
    if T.shape != E.shape or T.ndim != 1 or len(T) < 4:
        raise LasplitError(f"the energy fit needs at least 4 (T, E) pairs, got {len(T)} and {len(E)}")
    if not (np.all(np.isfinite(T)) and np.all(np.isfinite(E)) and np.all(T > 0) and np.all(E > 0)):
        raise LasplitError("the energy fit needs positive finite ramp times and energies")
    if len(set(T.tolist())) != len(T):
        raise LasplitError("the energy fit needs distinct ramp times")
    lE = np.log(E)

    def resid(x):
        a, n, b, c = np.exp(x[0]), x[1], x[2], x[3]
        return np.log(a * T ** n + b + c * T) - lE

    best = None
    for n0 in np.linspace(-3.0, 0.0, 16):                   # deterministic multi-start
        # linear start for (a, b, c) >= 0 at this n, relative residuals
        M = np.column_stack([T ** n0, np.ones_like(T), T]) / E[:, None]
        coef, _ = nnls(M, np.ones_like(T))
        a0 = max(coef[0], 1e-30)
        x0 = np.array([np.log(a0), n0, coef[1], coef[2]])
        try:
            sol = least_squares(resid, x0, bounds=([-np.inf, -6.0, 0.0, 0.0], [np.inf, 0.0, np.inf, np.inf]),
                                x_scale=np.array([1.0, 0.1, max(E.min(), 1e-30), max(E.min() / T.max(), 1e-30)]),
                                xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=4000)
        except ValueError:
            continue
        if best is None or sol.cost < best.cost:
            best = sol
    if best is None:
        raise LasplitError("the energy fit did not converge")
    x = best.x
    r = resid(x)
    return Fit(a=float(np.exp(x[0])), n=float(x[1]), b=float(x[2]), c=float(x[3]),
               residual=float(np.sqrt(np.mean(r ** 2))))


def within(n: float, tolerance: float = TOLERANCE, target: float = TARGET) -> bool:
    """Is the exponent within the stated tolerance of the target? (never wider than the spec)"""
    if tolerance > TOLERANCE_MAX:
        raise LasplitError(f"exponent tolerance {tolerance} is wider than the spec's {TOLERANCE_MAX}")
    return abs(n - target) <= tolerance
