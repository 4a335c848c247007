"""The SCRL cycle of one gate with its reverse gate (Younis 1994, 4.2 and 4.3).

The forward gate F (rails PHI/PHI_B, pass gate on while P is high) drives Y from
the input A; the reverse gate R (a second copy of the cell: rails PSI/PSI_B, its
pass gate on while P is low, so the hand-off is one swing of P) takes Y over
while both agree and returns it to neutral. One cycle is TICKS ticks; a tick is
one linear ramp time T. Levels at the tick boundaries 0..TICKS-1:

    boundary   0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
    A          .  v  v  v  v  v  v  v  v  v  v  v  v  v  v  v   valid (ramp in tick 0, back in 15)
    PHI        .  .  S  S  S  S  S  S  S  S  S  S  S  .  .  .   F splits in tick 1, merges in 12
    PSI        .  .  .  S  S  S  S  S  S  S  S  S  S  S  .  .   R splits in tick 2, merges in 13
    P          H  H  H  H  H  H  H  H  H  H  H  H  L  L  L  H   hand-off F->R in tick 11, back in 14
    Y          .  .  y  y  y  y  y  y  y  y  y  y  y  y  .  .   y = FUNCTION(A); . is neutral

    .  neutral vdd/2    S  split (PHI at vdd, PHI_B at 0)    H, L  vdd, 0

Why flat tops of ten ramps: the adiabatic audit's rule H averages the current
through the switches on a power-clock over the middle 60 % of each flat top, and
whatever else moves during a flat top (R's split, the swing of P, F's merge)
pushes displacement current through the conducting switches. Each flat top here
has its other events in its first or last fifth: PHI's flat holds R's split in
its first tick and the hand-off in its last; PSI's flat holds the hand-off and
F's merge in its last two. With three-ramp flat tops the swing of P fell inside
the averaged window and the good cell read 11 nA at 20 ns against the 10 nA limit.
The input A (data, not a power-clock) returns to neutral in tick 15 and leaves
for its next value in tick 0: it rests at neutral only at the cycle boundary.
This is the one place the cycle is written; benches, the characterizer and the
Verilog stimulus all take it from here.
"""
from __future__ import annotations

TICKS = 16
SPLIT = {"PHI": (2, 12), "PSI": (3, 13)}    # first and last boundary at the split level
PASS_LOW = (12, 14)                          # P low (R's pass gate on) at these boundaries
INPUT_VALID = (1, 15)                        # A at its value at these boundaries
OUT_VALID = (2, 13)                          # Y at FUNCTION(A) at these boundaries
SOURCES = ("A", "PHI", "PHI_B", "PSI", "PSI_B", "P", "P_B")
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
