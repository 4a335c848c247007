"""The Liberty group of the SCRL bidirectional latch (family scrl_latch): cell_group, which
lasplit.views.liberty.write puts after the library header (its thresholds, units and
templates; what each table means: lasplit.sim.latch_characterize).

The form is the one OpenSTA 3.1.0 times as a level-sensitive latch with the reverse path
beside it: one `latch` group, enable F and data_in AF, Y's function its state IQ; AF -> Y
(combinational: data to output while F is open) and F -> Y (rising_edge: from F's
opening); AR -> Y combinational with R -> Y three_state_enable and three_state_disable;
setup and hold (setup_falling, hold_falling) of AF against F and of AR against R; F and R
`clock : true`. Refused by OpenSTA or timed wrong there: an enable "F | R" with a mixed
data_in (timed from F's opening, optimistic), two latch groups (the second is
edge-triggered), a statetable (edge-triggered, no time borrowed), a plain three-state
function on Y (F then propagates to the next input as data).
"""
from __future__ import annotations

import re

from lasplit import tech
from lasplit.cells import get
from lasplit.views import liberty as lv

SUPPLY_PINS = (("ground", "primary_ground"), ("pwell", "pwell"), ("nwell", "nwell"),
               ("power", "primary_power"))
VOLTAGE_NAME = {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}
ARC_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _words(d) -> list[str]:
    """The group's comment: how its tables were measured (lasplit.sim.latch_characterize)."""
    mod = get(d.cell)
    area = ("" if mod.layout is not None else
            " No area: the cell has no layout yet.")
    return [
        f"/* {d.cell}: the SCRL bidirectional latch, characterized on its {d.netlist_kind} "
        f"netlist (lasplit.sim.latch_characterize).{area}",
        "   AF, AR and Y are SCRL levels, timed at the midpoint of their own swing (75 % rising,",
        "   25 % falling); F, F_B, R and R_B swing rail to rail and are timed at vdd/2, the middle",
        "   of their ramps, their transition the ramp time (an SDC puts their clock edges at the",
        "   middle of their ramps). AF -> Y: the latch's cycle, AF leaving vdd/2 while F is open.",
        "   AR -> Y: the same cycle with the gates' roles exchanged, AR leaving vdd/2 while R is",
        "   open (in the cycle AR moves while R is open only to return Y to vdd/2).",
        "   F -> Y and R -> Y (enable): the gate opening on its data pin already at its level,",
        "   Y at vdd/2 (not the cycle's order, where a gate opens with no voltage across it).",
        "   R -> Y (disable): Y held at a rail, from R's midpoint until the reverse gate's current",
        "   falls to 1 % of its value with R open; the same for every load.",
        "   Setup and hold against the gate's closing edge: AF's level (its departure, then its",
        "   return) at full swing on Y; AR's return to vdd/2, then its next departure, with Y",
        "   left in the neutral band. Energy per item over the latch's cycle, every source.",
        "   Leakage: both gates off, AF and AR at vdd/2, Y held at 0 or 1 (by `when`); Y held",
        f"   at vdd/2 draws {lv._n(d.leakage['N'])} nW (no Boolean name);",
        "   cell_leakage_power is the largest of the three. */"]


def _pin(d, pin: str, clock: bool, related_power: str, related_ground: str) -> list[str]:
    i8 = " " * 8
    cap = d.pin_cap[pin]
    return [f"{i8}pin (\"{pin}\") {{",
            f"{i8}    direction : \"input\";",
            f"{i8}    clock : \"{'true' if clock else 'false'}\";",
            f"{i8}    capacitance : {lv._n(cap['capacitance'])};",
            f"{i8}    rise_capacitance : {lv._n(cap['rise'])};",
            f"{i8}    fall_capacitance : {lv._n(cap['fall'])};",
            f"{i8}    max_transition : {lv._n(max(d.ramps_ns))};",
            f"{i8}    related_power_pin : \"{related_power}\";",
            f"{i8}    related_ground_pin : \"{related_ground}\";"]


def _timing(related: str, timing_type: str, sense: str | None, tables: dict, template: str,
            idx2, d, ind: str) -> list[str]:
    out = [f"{ind}timing () {{", f"{ind}    related_pin : \"{related}\";",
           f"{ind}    timing_type : \"{timing_type}\";"]
    if sense:
        out.append(f"{ind}    timing_sense : \"{sense}\";")
    for kind, table in tables.items():
        out += lv._table(kind, template, d.ramps_ns, idx2, table, ind + "    ")
    return out + [f"{ind}}}"]


def _scalar_zero(kind: str, ind: str) -> list[str]:
    return [f"{ind}{kind} (\"scalar\") {{", f"{ind}    values (\"0.0000000000\");", f"{ind}}}"]


def cell_group(d) -> list[str]:
    """The Liberty lines of the latch from its characterized data
    (lasplit.sim.latch_characterize.LatchData), indented as a cell group of the library."""
    from lasplit.sim.latch_characterize import leak_when, pairs, pins
    mod = get(d.cell)
    i8, i12 = " " * 8, " " * 12
    p = pins(mod)
    af, ar, f, r = p["fwd_data"], p["rev_data"], p["fwd_gate"], p["rev_gate"]
    y = mod.output
    power, ground = mod.port("power"), mod.port("ground")
    state, state_n = mod.kind.state
    L = [f"    cell (\"{d.cell}\") {{", *(i8 + w for w in _words(d))]
    if mod.layout is not None:
        L.append(f"{i8}area : {lv._n(mod.sites * tech.SITE_W * tech.ROW_H)};")
    L.append(f"{i8}cell_footprint : \"{re.sub(r'_[0-9]+$', '', d.cell)}\";")
    L.append(f"{i8}dont_use : true;")
    for ys in ("0", "1"):
        L += [f"{i8}leakage_power () {{", f"{i8}    value : {lv._n(d.leakage[ys])};",
              f"{i8}    when : \"{leak_when(mod, ys)}\";", f"{i8}}}"]
    L.append(f"{i8}cell_leakage_power : {lv._n(max(d.leakage.values()))};")
    L += [f"{i8}latch (\"{state}\", \"{state_n}\") {{", f"{i8}    enable : \"{f}\";",
          f"{i8}    data_in : \"{af}\";", f"{i8}}}"]
    for role, typ in SUPPLY_PINS:         # as the gates' (lasplit.views.liberty.cell_group)
        L += [f"{i8}pg_pin (\"{mod.port(role)}\") {{", f"{i8}    pg_type : \"{typ}\";"]
        bias = {"primary_power": "nwell", "primary_ground": "pwell"}.get(typ)
        if bias:
            L.append(f"{i8}    related_bias_pin : \"{mod.port(bias)}\";")
        L.append(f"{i8}    voltage_name : \"{VOLTAGE_NAME[role]}\";")
        if typ in ("pwell", "nwell"):
            L.append(f"{i8}    physical_connection : \"device_layer\";")
        L.append(f"{i8}}}")
    gates = {g for g, _ in pairs(mod).values()}
    for pin in p.values():
        L += _pin(d, pin, pin in gates, power, ground)
        if pin in pairs(mod):
            gate = pairs(mod)[pin][0]
            for ctype, tables, template in (("setup_falling", d.setup, "scrl_setup"),
                                            ("hold_falling", d.hold, "scrl_hold")):
                L += _timing(gate, ctype, None, tables[pin], template, d.ramps_ns, d, i12)
        L.append(f"{i8}}}")
    y_slew_max = max([max(d.ramps_ns)] + [v for arc in d.arcs.values()
                                          for kind, table in arc.items()
                                          if kind.endswith("_transition") for row in table for v in row])
    L += [f"{i8}pin (\"{y}\") {{",
          f"{i8}    direction : \"output\";",
          f"{i8}    function : \"{state}\";",
          f"{i8}    power_down_function : \"(!{power} + {ground})\";",
          f"{i8}    related_power_pin : \"{power}\";",
          f"{i8}    related_ground_pin : \"{ground}\";",
          f"{i8}    max_capacitance : {lv._n(max(d.loads_pf))};",
          f"{i8}    max_transition : {lv._n(y_slew_max)};",
          f"{i8}    internal_power () {{",
          f"{i8}        related_pin : \"{f}\";"]
    for kind in ("rise_power", "fall_power"):
        L += lv._table(kind, "scrl_energy", d.ramps_ns, d.loads_pf, d.power, i12)
    L.append(f"{i8}    }}")
    order = lambda arc: {k: arc[k] for k in ARC_KINDS if k in arc}       # noqa: E731
    L += _timing(af, "combinational", "positive_unate", order(d.arcs["AF"]), "scrl_delay",
                 d.loads_pf, d, i12)
    L += _timing(f, "rising_edge", "non_unate", order(d.arcs["F"]), "scrl_delay", d.loads_pf, d, i12)
    L += _timing(ar, "combinational", "positive_unate", order(d.arcs["AR"]), "scrl_delay",
                 d.loads_pf, d, i12)
    L += _timing(r, "three_state_enable", "positive_unate", order(d.arcs["R_enable"]),
                 "scrl_delay", d.loads_pf, d, i12)
    dis = _timing(r, "three_state_disable", "positive_unate", order(d.arcs["R_disable"]),
                  "scrl_delay", d.loads_pf, d, i12)
    L += dis[:-1] + _scalar_zero("rise_transition", i12 + "    ") \
        + _scalar_zero("fall_transition", i12 + "    ") + dis[-1:]
    L += [f"{i8}}}", "    }"]
    return L
