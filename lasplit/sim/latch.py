"""The cycle of the SCRL bidirectional latch (family scrl_latch) on its bench (Lecture notes
on SCRL, MIT reversible-computing course, the bidirectional latch; S. G. Younis,
Asymptotically Zero Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD
thesis, 1994), sec. 4.3).

The forward transmission gate (F, F_B) joins AF to the held node Y; the reverse one
(R, R_B) joins AR to Y. One item is one value passed forward and returned: F turns on
while AF and Y both rest at vdd/2, AF ramps to the item's level and Y follows, F turns
off, AF returns to vdd/2 while Y holds; then AR ramps to Y's level (as the inverse
stage of a pipeline would drive it), R turns on, AR returns to vdd/2 taking Y with it,
R turns off. One cycle is TICKS ticks, a tick one linear ramp time T; RAMPS names the
tick of each source's two ramps (F_B and R_B are the complements of F and R). Levels at
the tick boundaries:

    boundary   0  1  2  3  4  5  6  7
    F          L  H  H  L  L  L  L  L   forward gate on in tick 0, off in 2
    AF         .  .  v  v  .  .  .  .   to its value in tick 1, back in 3
    AR         .  .  .  .  .  v  v  .   to Y's value in tick 4, back in 6
    R          L  L  L  L  L  L  H  H   reverse gate on in tick 5, off in 7
    Y          .  .  v  v  v  v  v  .   v = the item's bit; . is neutral

    .  neutral vdd/2    H, L  vdd, 0 (F_B, R_B the complements)

Each event has a tick of its own, in the order the latch needs: F on, AF valid, F off,
AF back (Y held by both gates off from here), AR valid, R on, AR back (Y with it), R
off. Every flat lasts at least the spec's flat_min_ramps. At F's turn-on AF and Y are
both neutral, at R's turn-on AR and Y both at the item's level: a gate turns on with no
voltage across it and turns off with no current through it. Y is held with both gates
off at boundaries HELD (from F's last off boundary to R's first on one).

The static mode (Y always joined to one input) keeps one gate on at every boundary:
R turns on before F turns off and F before R; it is stated on the datasheet, not run
on this bench.

This is the one place the latch's cycle is written; its bench, its characterization
and its Verilog stimulus take it from here.
"""
from __future__ import annotations

from lasplit.errors import LasplitError
from lasplit.spec import spec

# source -> (tick of its first ramp, tick of its ramp back)
RAMPS = {"F": (0, 2), "AF": (1, 3), "AR": (4, 6), "R": (5, 7)}
TICKS = 8
GATES = ("F", "F_B", "R", "R_B")
DATA = ("AF", "AR")


def _derive(ramps: dict[str, tuple[int, int]], ticks: int) -> dict:
    """The boundaries of the cycle (first and last boundary at the moved level) from the
    ramps, refused when events are out of order or a flat is shorter than the spec's."""
    span = {s: (a + 1, b) for s, (a, b) in ramps.items()}
    order = [("F on", ramps["F"][0]), ("AF valid", ramps["AF"][0]), ("F off", ramps["F"][1]),
             ("AF back", ramps["AF"][1]), ("AR valid", ramps["AR"][0]), ("R on", ramps["R"][0]),
             ("AR back", ramps["AR"][1]), ("R off", ramps["R"][1])]
    for (x, tx), (y, ty) in zip(order, order[1:]):
        if not tx < ty:
            raise LasplitError(f"latch cycle: {x} (tick {tx}) must come before {y} (tick {ty})")
    if order[-1][1] >= ticks:
        raise LasplitError(f"latch cycle: R turns off in tick {order[-1][1]}, past the cycle's "
                           f"{ticks} ticks")
    flat = spec()["waveform"]["flat_min_ramps"]
    for s, (first, last) in span.items():
        if last - first < flat:
            raise LasplitError(f"latch cycle: {s}'s flat lasts {last - first} ticks, less than "
                               f"flat_min_ramps {flat}")
    return {"ON": {"F": span["F"], "R": span["R"]}, "VALID": {"AF": span["AF"], "AR": span["AR"]},
            "OUT_VALID": (span["AF"][0], span["AR"][1]),
            "HELD": (ramps["F"][1] + 1, ramps["R"][0])}


_D = _derive(RAMPS, TICKS)
ON: dict[str, tuple[int, int]] = _D["ON"]          # F, R on (high) at these boundaries
VALID: dict[str, tuple[int, int]] = _D["VALID"]    # AF, AR at the item's level
OUT_VALID: tuple[int, int] = _D["OUT_VALID"]       # Y at the item's level
HELD: tuple[int, int] = _D["HELD"]                 # both gates off, Y at its level
# Levels are read at the last boundary of each flat: of F's and R's on flats (a gate
# joins Y to its input: the item's bit, then neutral), of the hold with both gates off,
# and of the rest that starts the cycle (boundary 0).
READ = tuple(sorted({0, ON["F"][1], HELD[1], ON["R"][1]}))


def _span(first_last: tuple[int, int], k: int) -> bool:
    return first_last[0] <= k <= first_last[1]


def bench_cells(cell) -> list[str]:
    """The cells on the latch's bench: the latch alone."""
    return [cell.name]


def sources(cell) -> tuple[str, ...]:
    """The cycle's sources, by the cell's port of each role."""
    return tuple(cell.port(r) for r in ("fwd_data", "rev_data", "fwd_gate", "fwd_gate_b",
                                        "rev_gate", "rev_gate_b"))


def data(cell) -> list[tuple[int, ...]]:
    """One period of the latch's data: a 1 passed, then a 0 (one bit an item)."""
    return [(1,), (0,)]


def lead_and_period(cell) -> tuple[list[tuple[int, ...]], int]:
    """The characterization's run and the index of its first item read: one lead item,
    the period's last, then one period (as lasplit.sim.sequence.lead_and_period)."""
    period = data(cell)
    return [period[-1]] + period, 1


def _bit(cell, item) -> int | None:
    if item is None:
        return None
    bits = tuple(int(b) for b in item)
    if len(bits) != 1 or bits[0] not in (0, 1):
        raise LasplitError(f"{cell.name}: an item is one bit (the value passed), not {item}")
    return bits[0]


def symbols(cell, item) -> dict[str, list[str]]:
    """One cycle as symbols per boundary, by source port: '0', '1' or 'N' (neutral);
    item is a 1-tuple of the bit passed (None: AF and AR at rest, the gates cycling)."""
    bit = _bit(cell, item)
    val = "N" if bit is None else str(bit)
    af, ar, f, fb, r, rb = sources(cell)
    inv = {"1": "0", "0": "1"}
    out: dict[str, list[str]] = {s: [] for s in (af, ar, f, fb, r, rb)}
    for k in range(TICKS):
        out[af].append(val if _span(VALID["AF"], k) else "N")
        out[ar].append(val if _span(VALID["AR"], k) else "N")
        out[f].append("1" if _span(ON["F"], k) else "0")
        out[fb].append(inv[out[f][-1]])
        out[r].append("1" if _span(ON["R"], k) else "0")
        out[rb].append(inv[out[r][-1]])
    return out


def expected_y(cell, item) -> list[str]:
    """Y per boundary of one cycle: the item's bit from AF's valid flat through AR's,
    else 'N'."""
    bit = _bit(cell, item)
    y = "N" if bit is None else str(bit)
    return [y if _span(OUT_VALID, k) else "N" for k in range(TICKS)]


def levels(cell, items: list, vdd: float) -> dict[str, list[float]]:
    """Voltages of every source at every boundary of len(items) cycles, plus the closing
    boundary."""
    volts = {"0": 0.0, "1": vdd, "N": vdd / 2}
    out: dict[str, list[float]] = {s: [] for s in sources(cell)}
    for item in items:
        for s, syms in symbols(cell, item).items():
            out[s] += [volts[c] for c in syms]
    for s in out:
        out[s].append(out[s][0])
    return out


def read_boundaries(cycles: int) -> list[int]:
    """Every boundary of `cycles` cycles at which levels are read."""
    return [c * TICKS + k for c in range(cycles) for k in READ]


def turn_ons(cell) -> dict[str, tuple[int, str, str]]:
    """Each gate's turn-on: gate port -> (the boundary its ramp starts at, the data port it
    joins to Y, that port's symbol there relative to the item: 'N' or 'v')."""
    af, ar, f, _, r, _ = sources(cell)
    return {f: (RAMPS["F"][0], af, "N"), r: (RAMPS["R"][0], ar, "v")}
