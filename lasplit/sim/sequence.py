"""The SCRL cycle of one gate with its reverse gate (S. G. Younis, Asymptotically Zero
Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.2
and 4.3).

The forward gate F (rails PHI/PHI_B, pass gate on while P is high) drives Y from
its inputs; the reverse gate R (rails PSI/PSI_B, its pass gate on while P is low, so
the hand-off is one swing of P) takes Y over while both agree and returns it to
neutral. R is an scrl_inv_1 fed the complement of Y (`reverse`): for an inverter that
is its own input A, for a NAND a source of its own (AR) carrying A&B, as the next
stage's inverse would in a pipeline (Younis, Asymptotically Zero Energy Computing...,
sec. 4.3). Every input of F follows the row A below; so does AR. One cycle is TICKS
ticks; a tick is one linear ramp time T. RAMPS names the tick of each source's two
ramps; every other figure of the cycle is derived from it. Levels at the tick
boundaries:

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
benches, the characterizer and the Verilog stimulus all take it from here, and the
reverse gate's wiring (`reverse`), the data items (`data`) and the runs of data with
it: `lasplit sim`'s (`items`, PERIODS periods) and the Liberty's (`lead_and_period`).
"""
from __future__ import annotations

from lasplit.errors import LasplitError
from lasplit.spec import spec

# source -> (tick of its first ramp, tick of its ramp back): A to its value and back to
# neutral, a power-clock pair splitting and merging, P falling (the hand-off) and rising.
RAMPS = {"A": (0, 7), "PHI": (1, 4), "PSI": (2, 5), "P": (3, 6)}
TICKS = 8
CLOCKS = ("PHI", "PHI_B", "PSI", "PSI_B", "P", "P_B")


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
# power-clock's flat top, the last boundary of the rest that all clocks share, and the
# end of P's high flat top while F is split (PASS_LOW[0] - 1), the last boundary at which
# F alone drives Y: at the others R drives Y too, fed !Y by the bench, so a cell whose R
# is another cell (the NAND's) would read right there with its own pass gate cut. The end
# of P's low flat top (PASS_LOW[1]) is not read: R's return of Y to neutral is still under
# way there at ss (0.706 V of 0.8 V at 20 ns, outside the neutral band); the rest reads it.
READ = tuple(sorted({last for _, last in SPLIT.values()} | {PASS_LOW[0] - 1} |
                    {min(first for first, _ in SPLIT.values()) - 1}))




def _span(first_last: tuple[int, int], k: int) -> bool:
    return first_last[0] <= k <= first_last[1]


# The reverse gate: written here once ---------------------------------------------------

REVERSE_CELL = "scrl_inv_1"        # R of every cell: an SCRL inverter fed !Y
REVERSE_INPUT = "AR"               # R's input source when no input of F carries !Y
# the cycle's source on each control role of F and of R (R's pass gate is the complement)
F_CONTROLS = {"rail_hi": "PHI", "rail_lo": "PHI_B", "pass": "P", "pass_b": "P_B"}
R_CONTROLS = {"rail_hi": "PSI", "rail_lo": "PSI_B", "pass": "P_B", "pass_b": "P"}


def reverse_input(cell) -> str:
    """The source on R's input: the input of `cell` that always carries !Y, else AR."""
    f = cell.function()
    for k, pin in enumerate(cell.inputs):
        if all(s[k] == 1 - y for s, y in f.table().items()):
            return pin
    return REVERSE_INPUT


def wiring(cell) -> dict[str, tuple[str, dict[str, str]]]:
    """{"F": (cell name, port -> net), "R": (reverse cell name, port -> net)}: nets are the
    cycle's sources (inputs, AR, CLOCKS), "Y", or a supply role (power, ground, nwell, pwell)."""
    from lasplit.cells import get
    if cell.family != "scrl_gate":
        raise LasplitError(f"{cell.name} is of family {cell.family}: the SCRL gate's cycle and "
                           f"reverse gate are not its own ({cell.kind.modules['cycle']} is)")
    rev = get(REVERSE_CELL)

    def nets(c, controls, inputs):
        out = {}
        for port, role in c.roles.items():
            if role in controls:
                out[port] = controls[role]
            elif role == "input":
                out[port] = inputs[port]
            elif role == "output":
                out[port] = "Y"
            else:
                out[port] = role
        return out

    return {"F": (cell.name, nets(cell, F_CONTROLS, {p: p for p in cell.inputs})),
            "R": (rev.name, nets(rev, R_CONTROLS, {rev.inputs[0]: reverse_input(cell)}))}


def bench_cells(cell) -> list[str]:
    """The cells on the bench of `cell`, each once: F's and R's (wiring)."""
    return list(dict.fromkeys(name for name, _ in wiring(cell).values()))


def sources(cell) -> tuple[str, ...]:
    """The cycle's sources of a cell's bench: its inputs, AR when R needs it, the clocks."""
    extra = (REVERSE_INPUT,) if reverse_input(cell) == REVERSE_INPUT else ()
    return tuple(cell.inputs) + extra + CLOCKS


# Data items ----------------------------------------------------------------------------

def data(cell) -> list[tuple[int, ...]]:
    """The input states of one period of the cell's data: every state once or more, the
    output alternating item by item (one output transition an item, as alternating data
    gives an inverter), so that the period starts and ends in the same state.

    States of the rarer output value are repeated in turn: the inverter gives (0,), (1,);
    the NAND2 (0,0), (1,1), (0,1), (1,1), (1,0), (1,1)."""
    f = cell.function()
    ones = [s for s, y in f.table().items() if y == 1]
    zeros = [s for s, y in f.table().items() if y == 0]
    if not ones or not zeros:
        raise LasplitError(f"{cell.name}: a constant output cannot alternate")
    n = max(len(ones), len(zeros))
    out = []
    for k in range(n):
        out += [ones[k % len(ones)], zeros[k % len(zeros)]]
    return out


PERIODS = 3      # `lasplit sim`'s run of data (lasplit.sim.bench): three periods, the last read


def items(cell, count: int | None = None) -> list[tuple[int, ...]]:
    """`count` items of the cell's data, period after period (default PERIODS periods)."""
    period = data(cell)
    return [period[k % len(period)] for k in range(count or PERIODS * len(period))]


def lead_and_period(cell) -> tuple[list[tuple[int, ...]], int]:
    """The Liberty's cycle run (lasplit.sim.characterize) and the index of its first item
    read: one lead item, the period's last, then one period, read whole. The lead leaves
    every node as the period's own end leaves it, so the period read starts in the state
    it ends in (a window whose energy is the period's own: the energy basis) and every
    item read has the history it has in a data stream; the lead itself, which starts
    from rest, is not read."""
    period = data(cell)
    return [period[-1]] + period, 1


def _state(cell, item) -> dict[str, int] | None:
    if item is None:
        return None
    item = tuple(int(b) for b in item)
    if len(item) != len(cell.inputs) or any(b not in (0, 1) for b in item):
        raise LasplitError(f"{cell.name}: an item is one bit per input {cell.inputs}, not {item}")
    return dict(zip(cell.inputs, item))


def symbols(cell, item) -> dict[str, list[str]]:
    """One cycle as symbols per boundary: '0', '1' (rails) or 'N' (neutral); item is a
    tuple of input bits (None: every input at rest)."""
    inv = {"1": "0", "0": "1"}
    state = _state(cell, item)
    vals = {p: "N" if state is None else str(state[p]) for p in cell.inputs}
    if reverse_input(cell) == REVERSE_INPUT:
        vals[REVERSE_INPUT] = "N" if state is None else str(1 - cell.function()(state))
    out: dict[str, list[str]] = {s: [] for s in sources(cell)}
    for k in range(TICKS):
        for pin, val in vals.items():
            out[pin].append(val if _span(INPUT_VALID, k) else "N")
        for rail, span in SPLIT.items():
            out[rail].append("1" if _span(span, k) else "N")
            out[rail + "_B"].append("0" if _span(span, k) else "N")
        out["P"].append("0" if _span(PASS_LOW, k) else "1")
        out["P_B"].append(inv[out["P"][-1]])
    return out


def expected_y(cell, item) -> list[str]:
    """Y per boundary of one cycle: FUNCTION(inputs) while valid, else 'N'."""
    y = "N" if item is None else str(cell.function()(_state(cell, item)))
    return [y if _span(OUT_VALID, k) else "N" for k in range(TICKS)]


def levels(cell, items: list, vdd: float) -> dict[str, list[float]]:
    """Voltages at every boundary of len(items) cycles, plus the closing boundary."""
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


def cycle_symbols(cell, items: list) -> dict[str, list[str]]:
    """Symbols at every boundary of len(items) cycles (for the digital stimulus)."""
    out: dict[str, list[str]] = {s: [] for s in sources(cell)}
    for item in items:
        for s, syms in symbols(cell, item).items():
            out[s] += syms
    return out
