"""The SCRL cycle of one gate with its reverse gate (Younis 1994, 4.2 and 4.3).

The forward gate F (rails PHI/PHI_B, pass gate on while P is high) drives Y from
the input A; the reverse gate R (a second copy of the cell: rails PSI/PSI_B, its
pass gate on while P is low, so the hand-off is one swing of P) takes Y over
while both agree and returns it to neutral. One cycle is TICKS ticks; a tick is
one linear ramp time T. RAMPS names the tick of each source's two ramps; every
other figure of the cycle is derived from it. Levels at the tick boundaries:

    boundary   0  1  2  3  4  5  6  7
    A          .  v  v  v  v  v  v  v   valid (ramps in tick 0, back in 7)
    PHI        .  .  S  S  S  .  .  .   F splits in tick 1, merges in 4
    PSI        .  .  .  S  S  S  .  .   R splits in tick 2, merges in 5
    P          H  H  H  H  L  L  L  H   hand-off F->R in tick 3, back in 6
    Y          .  .  y  y  y  y  .  .   y = FUNCTION(A); . is neutral

    .  neutral vdd/2    S  split (PHI at vdd, PHI_B at 0)    H, L  vdd, 0

Each event has a tick of its own, in the order the cycle needs: A valid, F
splits, R splits (its input is A), the hand-off (both drive Y to one level), F
merges (its pass gate is off), R merges (returning Y to neutral), the pass gate
returns; A leaves only after both gates have merged. Every flat top lasts at
least the spec's flat_min_ramps. Eight ticks is the shortest cycle with an event
in each tick; A's return in the tick of P's return (seven ticks) still passes the
audit but strands charge as A leaves (rule Q: about half the limit at tt and ss)
and costs more energy per item at every ramp. This is the one place the cycle is written;
benches, the characterizer and the Verilog stimulus all take it from here.
"""
from __future__ import annotations

from lasplit.errors import LasplitError
from lasplit.spec import spec

# source -> (tick of its first ramp, tick of its ramp back): A to its value and back to
# neutral, a power-clock pair splitting and merging, P falling (the hand-off) and rising.
RAMPS = {"A": (0, 7), "PHI": (1, 4), "PSI": (2, 5), "P": (3, 6)}
TICKS = 8
SOURCES = ("A", "PHI", "PHI_B", "PSI", "PSI_B", "P", "P_B")


def _derive(ramps: dict[str, tuple[int, int]], ticks: int) -> dict:
    """The boundaries of the cycle (first and last boundary at the moved level) from the
    ramps, refused when events are out of order or a flat top is shorter than the spec's."""
    span = {s: (a + 1, b) for s, (a, b) in ramps.items()}
    (a_in, a_back), (f_up, f_dn), (r_up, r_dn), (p_dn, p_up) = (
        ramps[s] for s in ("A", "PHI", "PSI", "P"))
    order = [("A valid", a_in), ("F splits", f_up), ("R splits", r_up), ("hand-off", p_dn),
             ("F merges", f_dn), ("R merges", r_dn), ("pass gate back", p_up)]
    for (x, tx), (y, ty) in zip(order, order[1:]):
        if not tx < ty:
            raise LasplitError(f"SCRL cycle: {x} (tick {tx}) must come before {y} (tick {ty})")
    if not (r_dn < a_back < ticks and f_dn < a_back):
        raise LasplitError(f"SCRL cycle: A leaves (tick {a_back}) before both gates merge or "
                           f"after the cycle's {ticks} ticks")
    flat = spec()["waveform"]["flat_min_ramps"]
    for s, (first, last) in span.items():
        if last - first < flat:
            raise LasplitError(f"SCRL cycle: {s}'s flat lasts {last - first} ticks, less than "
                               f"flat_min_ramps {flat}")
    return {"SPLIT": {"PHI": span["PHI"], "PSI": span["PSI"]}, "PASS_LOW": span["P"],
            "INPUT_VALID": span["A"], "OUT_VALID": (span["PHI"][0], span["PSI"][1])}


_D = _derive(RAMPS, TICKS)
SPLIT: dict[str, tuple[int, int]] = _D["SPLIT"]   # first and last boundary at the split level
PASS_LOW: tuple[int, int] = _D["PASS_LOW"]         # P low (R's pass gate on) at these boundaries
INPUT_VALID: tuple[int, int] = _D["INPUT_VALID"]   # A at its value at these boundaries
OUT_VALID: tuple[int, int] = _D["OUT_VALID"]       # Y at FUNCTION(A) at these boundaries
# Levels are read at the end of each flat (spec [levels]): the last boundary of each
# power-clock's flat top, and the last boundary of the rest that all clocks share.
READ = tuple(sorted({last for _, last in SPLIT.values()} |
                    {min(first for first, _ in SPLIT.values()) - 1}))


def _span(first_last: tuple[int, int], k: int) -> bool:
    return first_last[0] <= k <= first_last[1]


def symbols(bit: int | None) -> dict[str, list[str]]:
    """One cycle as symbols per boundary: '0', '1' (rails) or 'N' (neutral)."""
    inv = {"1": "0", "0": "1"}
    val = "N" if bit is None else str(int(bit))
    out: dict[str, list[str]] = {s: [] for s in SOURCES}
    for k in range(TICKS):
        out["A"].append(val if _span(INPUT_VALID, k) else "N")
        for rail, span in SPLIT.items():
            out[rail].append("1" if _span(span, k) else "N")
            out[rail + "_B"].append("0" if _span(span, k) else "N")
        out["P"].append("0" if _span(PASS_LOW, k) else "1")
        out["P_B"].append(inv[out["P"][-1]])
    return out


def expected_y(bit: int | None, function=lambda a: 1 - a) -> list[str]:
    """Y per boundary of one cycle: FUNCTION(A) while valid, else 'N'."""
    y = "N" if bit is None else str(function(int(bit)))
    return [y if _span(OUT_VALID, k) else "N" for k in range(TICKS)]


def levels(bits: list[int], vdd: float) -> dict[str, list[float]]:
    """Voltages at every boundary of len(bits) cycles, plus the closing boundary."""
    volts = {"0": 0.0, "1": vdd, "N": vdd / 2}
    out: dict[str, list[float]] = {s: [] for s in SOURCES}
    for bit in bits:
        for s, syms in symbols(bit).items():
            out[s] += [volts[c] for c in syms]
    for s in SOURCES:
        out[s].append(out[s][0])
    return out


def read_boundaries(cycles: int) -> list[int]:
    """Every boundary of `cycles` cycles at which levels are read."""
    return [c * TICKS + k for c in range(cycles) for k in READ]


def cycle_symbols(bits: list[int]) -> dict[str, list[str]]:
    """Symbols at every boundary of len(bits) cycles (for the digital stimulus)."""
    out: dict[str, list[str]] = {s: [] for s in SOURCES}
    for bit in bits:
        for s, syms in symbols(bit).items():
            out[s] += syms
    return out
