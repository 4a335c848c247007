"""Verilog model of the SCRL bidirectional latch (family scrl_latch), in the kit's conventions
as lasplit.views.verilog writes the gates': an include guard, `default_nettype none`
(restored to wire at the end), the power pins VPWR VGND VPB VNB after the signals under
USE_POWER_PINS (VPWR and VGND gate the output as the kit's pwrgood primitive does and the
Liberty's power_down_function says), and a FUNCTIONAL variant without the specify block.

Levels: 1'b0 and 1'b1 are the rails, 1'bx the neutral level vdd/2. Each transmission gate
drives Y's node while it is on (its nfet gate 1, its pfet gate 0) with its data pin's
level, releases the node (z) while it is off (0 and 1), and gives x otherwise (a gate
pair at rest or mid-swing, or both at one level). The states of Y:
  forward transparent   F on, R off: Y = AF (x while AF is neutral)
  reverse transparent   R on, F off: Y = AR (x while AR is neutral)
  both on               Y = AF where AF and AR agree, else x (the static mode's hand-over)
  held                  both off: nothing drives the node, both gates release it, and Y
                        keeps the last level driven onto it (its charge): the level, or x
                        after a return to neutral
Y itself is never z: a released node holds its charge (the Liberty's latch state IQ).

The specify block carries the Liberty's delays at lasplit.views.liberty.VERILOG_POINT
(the tt library): AF -> Y and AR -> Y (data to output), F -> Y (the forward gate opening)
and R -> Y (the reverse gate's enable). A Verilog path delay cannot be negative: where the
Liberty's is (a gate opening on a slow ramp: Y crosses its midpoint before the gate's),
the model carries 0 and says the Liberty's value beside it.
"""
from __future__ import annotations

import re

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.views.verilog import guard, head

# specparam name -> (related pin role, Liberty arc timing_type, table kind)
ARCS = {"t_af_rise": ("fwd_data", "combinational", "cell_rise"),
        "t_af_fall": ("fwd_data", "combinational", "cell_fall"),
        "t_ar_rise": ("rev_data", "combinational", "cell_rise"),
        "t_ar_fall": ("rev_data", "combinational", "cell_fall"),
        "t_f_rise": ("fwd_gate", "rising_edge", "cell_rise"),
        "t_f_fall": ("fwd_gate", "rising_edge", "cell_fall"),
        "t_r_rise": ("rev_gate", "three_state_enable", "cell_rise"),
        "t_r_fall": ("rev_gate", "three_state_enable", "cell_fall")}


def delays_from_liberty(cell: str, lib_path) -> dict[str, float]:
    """Each specparam of ARCS (ns): its Liberty table at VERILOG_POINT (ramp, load)."""
    from lasplit.views import liberty as lv
    mod = get(cell)
    lib = lv.read(lib_path)
    ramp, load_ff = lv.VERILOG_POINT
    y = lib.one("cell", cell).one("pin", mod.output)
    out = {}
    for name, (role, timing_type, kind) in ARCS.items():
        groups = [t for t in y.find("timing") if t.attrs.get("related_pin") == [mod.port(role)]
                  and t.attrs.get("timing_type") == [timing_type]]
        if len(groups) != 1:
            raise LasplitError(f"{lib_path}: {cell} has {len(groups)} {timing_type} arcs from "
                                  f"{mod.port(role)} to {mod.output}, not one")
        out[name] = lv.lookup(groups[0].one(kind), ramp, load_ff * 1e-3)
    return out


def from_liberty(cell: str, lib_path) -> str:
    """The model with the delays read from the Liberty file at lib_path."""
    return model(cell, delays_from_liberty(cell, lib_path))


def model(cell: str, delays: dict[str, float]) -> str:
    """The model's text with the specparams `delays` (ns, ARCS's names)."""
    mod = get(cell)
    if sorted(delays) != sorted(ARCS):
        raise LasplitError(f"delays {sorted(delays)}: wanted {sorted(ARCS)}")
    out = mod.output
    af, ar, f, fb, r, rb = (mod.port(x) for x in ("fwd_data", "rev_data", "fwd_gate", "fwd_gate_b",
                                                  "rev_gate", "rev_gate_b"))
    g = guard(cell)
    spec_lines = []
    for name, v in delays.items():
        note = "" if v >= 0 else f"   // the Liberty's {v:.4f} ns: no negative path delay"
        spec_lines.append(f"        specparam {name} = {max(v, 0.0):.4f};{note}")
    specparams = "\n".join(spec_lines)
    return head(cell, "lasplit/views/verilog_latch.py", "output", [
        "1'b0, 1'b1: the rails. 1'bx: the neutral level vdd/2.",
        f"{out} = {af} while {f}/{fb} are on, {out} = {ar} while {r}/{rb} are on (both on: {af}",
        f"where it agrees with {ar}, else x); both off: {out} keeps the last level driven (held).",
        f"Each gate releases the node while off; {out} is never z (the node keeps its charge).",
    ]) + f"""
    // each transmission gate: its data pin while on, released (z) while off, x otherwise
    wire fwd = (({f} === 1'b1) && ({fb} === 1'b0)) ? {af}
             : ((({f} === 1'b0) && ({fb} === 1'b1)) ? 1'bz : 1'bx);
    wire rev = (({r} === 1'b1) && ({rb} === 1'b0)) ? {ar}
             : ((({r} === 1'b0) && ({rb} === 1'b1)) ? 1'bz : 1'bx);
    // the node: what drives it (both: their level where they agree), z where nothing does
    wire node = (fwd === 1'bz) ? rev : (rev === 1'bz) ? fwd : (fwd === rev) ? fwd : 1'bx;
    // the held level: the last level driven onto the node (x until one is)
    reg held;
    initial held = 1'bx;
    always @(node) begin
        if (node !== 1'bz) held = node;
    end
    assign {out} = powered ? held : 1'bx;

`ifndef FUNCTIONAL
    specify
{specparams}
        ({af} => {out}) = (t_af_rise, t_af_fall);
        ({ar} => {out}) = (t_ar_rise, t_ar_fall);
        ({f} => {out}) = (t_f_rise, t_f_fall);
        ({r} => {out}) = (t_r_rise, t_r_fall);
    endspecify
`endif  // FUNCTIONAL

endmodule
`endcelldefine

`default_nettype wire
`endif  // {g}
"""


SPECPARAM = re.compile(r"specparam\s+(t_\w+)\s*=\s*([0-9.eE+-]+)\s*;")


def delays(text: str) -> dict[str, float]:
    """The specparams of a model (ns)."""
    return {m.group(1): float(m.group(2)) for m in SPECPARAM.finditer(text)}
