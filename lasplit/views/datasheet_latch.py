"""The datasheet of the SCRL bidirectional latch (family scrl_latch): one page and its
pictures, every figure read from the view or run that holds it (no simulation here). The
generic parts are lasplit.views.datasheet's (the LEF and sweep readers, the pins and area
tables, the one-line refusals, the pictures written together); the rest is the latch's.

  lib/CELL.lef                 size, pins (layer, met2 track, place), the met2 the cell blocks
  lib/lasplit_CORNER.lib       the latch group at the reference point (20 ns ramps, 10 fF):
                               AF -> Y, AR -> Y, F -> Y, R -> Y enable and disable delays and
                               transitions, setup and hold of AF against F and AR against R,
                               energy per item; pin capacitances, leakage by state (Y held
                               at vdd/2: the group's comment), the netlist it was
                               characterized on (the group's comment), operating conditions
  waves/CELL_tt.json           the energy sweep (extracted netlist, tt, reference load, the kit
                               latch in the same run) and its fit
  waves/CELL_C_audit.json      the audit runs at every Liberty corner (20 and 200 ns): Y at
  waves/CELL_C_audit.raw       every read boundary, each gate's turn-on voltage, energy per
                               item; the raw file audited by lasplit.sim.rules from the
                               first data cycle (the bench's lead rest cycle is not read)
  lasplit.cells.get(CELL)      roles, schematic, drawing; lasplit/sim/latch.py the cycle; the
                               kit's LEF and Liberty its counterpart's figures

    lasplit datasheet scrl_tgl_1 --waves waves --lib lib --out datasheets

writes datasheets/CELL.md with CELL_layout.svg, CELL_timing.svg (pictures.latch_timing_svg)
and CELL_energy.svg beside it, all made before any is written and then written together.
A missing or damaged input is one LasplitError naming the file and the command that makes
it. The same views and runs give the same bytes (as the gates' pages).

Regeneration, with the Liberty in lib/ (`make corners`): `make datasheets CELLS=scrl_tgl_1`
builds the cell, runs its sweep and audits into waves/ and writes its page again.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.sim import energy, latch, latch_bench, rules
from lasplit.sim.latch_characterize import leak_when, pairs, pins
from lasplit.spec import corner as corner_table
from lasplit.spec import spec
from lasplit.views import liberty, pictures
from lasplit.views.datasheet import (AUDIT_RAMPS, AUDIT_TAG, CORNERS, NUM, PICTURES, ROLE_TEXT, W,
                                     _cells, _g, _reading, _section, _table, _text_of, _unit,
                                     _write_together, area_section, commands, kit_input_limits,
                                     lef_figures, level_note, met2_use, pins_section, range_lines,
                                     schematic_links, sidecar, sweep_figures)

REF_RAMP_NS = float(spec()["signoff"]["model_check_ramps_ns"][0])   # the reference point
REF_LOAD_FF = float(W["reference_load_ff"])
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
# the arcs on Y, by (related pin's role, timing_type)
ARCS = (("fwd_data", "combinational"), ("rev_data", "combinational"), ("fwd_gate", "rising_edge"),
        ("rev_gate", "three_state_enable"), ("rev_gate", "three_state_disable"))
CHECKS = ("setup_falling", "hold_falling")
LEAK_WORDS = {"0": "Y held at 0", "1": "Y held at vdd", "N": "Y held at vdd/2"}
# the held node is no gate's output through a pass gate (lasplit.roles words the gates')
WORDS = {**ROLE_TEXT, "output": "the held node: AF's level while F is on, AR's while R is on, "
                                "kept while both are off; vdd/2 at rest"}
SOURCES_WORDS = "all sources: AF, AR, F, F_B, R, R_B, rails"
CITATION = ("Lecture notes on SCRL, MIT reversible-computing course, the bidirectional latch; "
            "S. G. Younis, Asymptotically Zero Energy Computing Using Split-Level Charge Recovery "
            "Logic (MIT PhD thesis, 1994), sec. 4.3")


# Reading the views and runs ------------------------------------------------------------

def _arc(y: liberty.Group, related: str, ttype: str) -> liberty.Group:
    found = [t for t in y.find("timing") if t.attrs.get("related_pin") == [related]
             and t.attrs.get("timing_type") == [ttype]]
    if len(found) != 1:
        raise LasplitError(f"{len(found)} {related} -> {y.args[0]} {ttype} timing groups, not one")
    return found[0]


def _at(table: liberty.Group, x1: float, x2: float) -> float:
    """A table's value at (x1, x2): a scalar table's one value, else bilinear."""
    if not table.floats("index_1"):
        vals = table.floats("values")
        if len(vals) != 1:
            raise LasplitError(f"table {table.kind} has no index and {len(vals)} values")
        return vals[0]
    return liberty.lookup(table, x1, x2)


def liberty_figures(text: str, cell: str, path: Path) -> dict:
    """What the page reads from one corner's Liberty text: the latch group at the reference
    point (ns, fF, pW, fJ), its pins' capacitances, leakage by state, operating conditions,
    index ranges, and the netlist kind its comment says it was characterized on."""
    mod = get(cell)
    lib = liberty.parse(text)
    c = lib.one("cell", cell)
    cap = _unit(lib, "capacitive_load_unit", path)
    leak = _unit(lib, "leakage_power_unit", path)
    if _unit(lib, "time_unit", path) != 1.0:
        raise LasplitError(f"{path}: time_unit is not 1ns")
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    kind = re.search(rf"/\*\s*{re.escape(cell)}:[^*]*?characterized on its (\w+)\s+netlist",
                     text[start.end():] if start else "")
    held_n = re.search(rf"Y held\s+at vdd/2 draws {NUM} nW", text[start.end():] if start else "")
    missing = [w for w, m in (("the netlist it was characterized on", kind),
                              ("the leakage of Y held at vdd/2", held_n)) if not m]
    if missing:
        raise LasplitError(f"the comment of cell {cell} no longer says {' or '.join(missing)}")
    if leak != 1e3:
        raise LasplitError(f"{path}: leakage_power_unit is not 1nW, the unit of the group's comment")
    op = lib.one("operating_conditions")
    p = pins(mod)
    y = c.one("pin", mod.output)
    load_pf = REF_LOAD_FF / cap
    arcs = {}
    for role, ttype in ARCS:
        t = _arc(y, p[role], ttype)
        arcs[(p[role], ttype)] = {k: _at(t.one(k), REF_RAMP_NS, load_pf) for k in DELAY_KINDS}
    checks = {}
    for data, (gate, _) in pairs(mod).items():
        for ctype in CHECKS:
            t = _arc(c.one("pin", data), gate, ctype)
            if t.attr("related_pin") != gate:
                raise LasplitError(f"{data}'s {ctype} is related to {t.attr('related_pin')}, not {gate}")
            checks[(data, ctype)] = {k: _at(t.one(k), REF_RAMP_NS, REF_RAMP_NS) for k in CONSTRAINT_KINDS}
    leakage = {}
    for g in c.find("leakage_power"):
        leakage[g.attr("when")] = float(g.attr("value")) * leak
    whens = {leak_when(mod, s): s for s in ("0", "1")}
    if sorted(leakage) != sorted(whens):
        raise LasplitError(f"leakage states {sorted(leakage)}, not the held states {sorted(whens)}")
    delay = _arc(y, p["fwd_data"], "combinational").one("cell_rise")
    power = y.one("internal_power")
    if power.attr("related_pin") != p["fwd_gate"]:
        raise LasplitError(f"Y's internal_power is related to {power.attr('related_pin')}, not {p['fwd_gate']}")
    return {
        "netlist": kind.group(1),
        "op": {"name": op.args[0] if op.args else "", "voltage": float(op.attr("voltage")),
               "temperature": float(op.attr("temperature"))},
        "pins": {pin: {k: float(c.one("pin", pin).attr(a)) * cap for k, a in
                       (("rise", "rise_capacitance"), ("fall", "fall_capacitance"))} for pin in p.values()},
        "max_capacitance_ff": float(y.attr("max_capacitance")) * cap,
        "arcs": arcs, "checks": checks,
        "leakage": {whens[w]: v for w, v in leakage.items()} | {"N": float(held_n.group(1)) * 1e3},
        "leakage_when": {s: w for w, s in whens.items()},
        "cell_leakage": float(c.attr("cell_leakage_power")) * leak,
        "energy_fj": liberty.lookup(power.one("rise_power"), REF_RAMP_NS, load_pf) * 1e3,
        "ramps": delay.floats("index_1"), "loads_ff": [x * cap for x in delay.floats("index_2")],
    }


def _libs(cell: str, lib_dir: Path, cmd: dict[str, str]) -> dict:
    out = {}
    for c in CORNERS:
        path = lib_dir / f"{liberty.library_name(c)}.lib"
        text = _text_of(path, cmd["liberty"], "Liberty")
        with _reading(path, cmd["liberty"], "Liberty"):
            out[c] = liberty_figures(text, cell, path)
    return out


def _port_words(mod, side: dict) -> dict[str, str]:
    """Bench vector (v(af), ...) -> port name, and each switch of the sidecar -> 'A-B'."""
    ports = {f"v({n})": p for p, n in latch_bench.nodes(mod).items()}
    ports[f"v({latch_bench.Y_NODE})"] = mod.output
    out = dict(ports)
    for s in side["switches"]:
        out[s["name"]] = f"{ports.get(s['a'], s['a'])}-{ports.get(s['b'], s['b'])}"
    return out


def _event_words(e: rules.Event | None, words: dict[str, str]) -> str:
    """A rule's largest candidate: its value and where (the switch as 'data pin-Y'; for H
    the power-clock and the switches on it), or 'none'."""
    if e is None:
        return "none"
    m = re.fullmatch(r"(v\([^)]*\))\[(.*)\]", e.switch)
    if m:
        on = [w for s, w in sorted(words.items()) if not s.startswith("v(") and s in m.group(2)]
        where = f"{words.get(m.group(1), m.group(1))}: {', '.join(on) or m.group(2)}"
    else:
        where = words.get(e.switch, e.switch)
    return f"{_g(e.value)} ({where})"


def audit_figures(cell: str, waves: Path, cmd: str) -> dict:
    """(corner, ramp) -> the audit run's figures: Y's range over the data cycles at each
    read boundary by bit, levels_ok and misses, each gate's largest turn-on voltage and
    turn_on_ok, energies; the largest S, Q and H of lasplit.sim.rules.audit from the first
    data cycle; and per corner the rules' limits at its vdd."""
    mod = get(cell)
    out: dict = {"limits": {}}
    for c in CORNERS:
        path = Path(waves) / f"{cell}_{c}_{AUDIT_TAG}.json"
        res = sidecar(path, cmd)
        with _reading(path, cmd, "run sidecar"):
            side = json.loads(path.read_text())
            if side["cell"] != cell or side["corner"] != c:
                raise LasplitError(f"a run of {side['cell']} at {side['corner']}, not of {cell} at {c}")
            got = sorted(float(r["ramp_ns"]) for r in res["ramps"])
            if got != sorted(AUDIT_RAMPS):
                raise LasplitError(f"ramps {got} ns, not the audit's {AUDIT_RAMPS}")
            lead, bits = int(res["lead_cycles"]), [int(b) for (b,) in res["bits"]]
            if sorted(set(bits)) != [0, 1]:
                raise LasplitError(f"the run passes {sorted(set(bits))}, not both 0 and 1")
            words = _port_words(mod, side)
        raw = path.with_suffix(".raw")
        if not raw.is_file():
            raise LasplitError(f"audit waves missing: {raw}; run {cmd}")
        with _reading(raw, cmd, "audit run"):
            rep = rules.audit(raw, lead)
            if rep.not_audited:
                raise LasplitError(f"ramps {rep.not_audited} ns not audited")
        out["limits"][c] = {"vdd": rep.vdd, "S": rep.limits["event_energy_aj"],
                            "Q": rep.limits["stranded_energy_aj"], "H": rep.limits["hold_power_nw"],
                            "event_v": rep.limits["event_v"]}
        with _reading(path, cmd, "run sidecar"):
            for r in res["ramps"]:
                t = float(r["ramp_ns"])
                y = [float(v) for v in r["y_boundaries_v"]]
                levels = {}
                for bit in (1, 0):
                    for k in latch.READ:
                        vs = [y[n * latch.TICKS + k] for n, b in enumerate(bits, start=lead) if b == bit]
                        levels[(bit, k)] = (min(vs), max(vs))
                out[(c, t)] = {
                    "levels": levels, "levels_ok": bool(r["levels_ok"]),
                    "n_level_errors": int(r["n_level_errors"]),
                    "turn_on_mv": {g: float(v) * 1e3 for g, v in r["turn_on_max_v"].items()},
                    "turn_on_ok": bool(r["turn_on_ok"]),
                    "e_item_fj": float(r["e_item_fj"]), "inv_e_item_fj": float(r["inv_e_item_fj"]),
                    "ratio": float(r["ratio"]),
                    "largest": {rule: rep.largest(rule, t) for rule in rules.RULES},
                    "largest_words": {rule: _event_words(rep.largest(rule, t), words) for rule in rules.RULES},
                    "reported": len([e for e in rep.events if e.ramp_ns == t])}
                if sorted(out[(c, t)]["turn_on_mv"]) != sorted(latch.turn_ons(mod)):
                    raise LasplitError(f"turn-ons of {sorted(out[(c, t)]['turn_on_mv'])}, not of the "
                                       f"gates {sorted(latch.turn_ons(mod))}")
    return out


def figures(cell: str, waves: Path, lib_dir: Path) -> dict:
    """Every figure of the latch's page, from the views and the runs (no simulation here)."""
    mod = get(cell)
    waves, lib_dir = Path(waves), Path(lib_dir)
    cmd = commands(cell, waves, lib_dir)
    w, h, lef_pins, obs, kw, kh = lef_figures(cell, lib_dir, cmd)
    rows, res = sweep_figures(cell, waves, cmd)
    for r in rows.values():
        with _reading(waves / f"{cell}_tt.json", cmd["sweep"], "run sidecar"):
            {g: float(v) for g, v in r["turn_on_max_v"].items()}, bool(r["turn_on_ok"])
    libs = _libs(cell, lib_dir, cmd)
    audits = audit_figures(cell, waves, cmd["audit"])
    return {"cell": cell, "kit": mod.kit, "summary": mod.summary,
            "width_um": w, "height_um": h, "area_um2": w * h, "kit_area_um2": kw * kh,
            "energy": {t: rows[t] for t in W["energy_sweep_ns"]}, "fit": res["fit"],
            "tolerance": energy.TOLERANCE, "event_v": float(res["event_v"]),
            "libs": libs, "audits": audits, "lef_pins": lef_pins, "lef_obs": obs,
            "links": schematic_links(cell), "kit_inputs": kit_input_limits(mod.kit)}


# The page ----------------------------------------------------------------------------

def page(f: dict) -> str:
    cell = f["cell"]
    kinds = sorted({f["libs"][c]["netlist"] for c in CORNERS})
    lines = [f"# {cell}", "",
             f"{f['summary'][0].upper()}{f['summary'][1:]} ({CITATION}).",
             "Figures from simulation (combined sky130 models); no silicon claims. Generated by",
             "`lasplit datasheet` from lib/ (LEF, Liberty at " + ", ".join(CORNERS) + ") and the runs in",
             "waves/ (`make sim`: the extracted layout); the Liberty's figures are of the cell's "
             + " and ".join(kinds) + " netlist, as its group says.", "",
             f"![{cell} layout]({cell}_layout.svg)", ""]
    lines += pins_section(f, WORDS, "")
    lines += function_section(f)
    lines += cycle_section(f)
    lines += static_section(f)
    lines += names_section(f)
    lines += area_section(f)
    lines += proof_section(f)
    lines += energy_section(f)
    lines += liberty_section(f)
    lines += range_section(f)
    lines += interface_section(f)
    return "\n".join(lines) + "\n"


LEVEL = {"1": "vdd", "0": "0", "N": "vdd/2", "-": "any"}


def function_rows(cell: str) -> list[dict]:
    """The latch's states as the Verilog model (lasplit/views/verilog_latch.py) gives them:
    state, the gates' and data pins' levels ('1' vdd, '0', 'N' vdd/2, '-' any), Y, and the
    model's value (IQ: the level last driven, kept)."""
    mod = get(cell)
    p = pins(mod)
    f, fb, r, rb, af, ar = (p[k] for k in ("fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b",
                                            "fwd_data", "rev_data"))
    fwd, off, rev = {f: "1", fb: "0", r: "0", rb: "1"}, {f: "0", fb: "1", r: "0", rb: "1"}, \
        {f: "0", fb: "1", r: "1", rb: "0"}
    both = {f: "1", fb: "0", r: "1", rb: "0"}
    rows = []
    for v, y in (("1", "vdd (1)"), ("0", "0 (0)"), ("N", "vdd/2, neutral")):
        rows.append({"state": "forward transparent" if v != "N" else "forward, at rest", **fwd,
                     af: v, ar: "-", "Y": y, "model": {"1": "1'b1", "0": "1'b0", "N": "1'bx"}[v]})
    rows.append({"state": "held", **off, af: "-", ar: "-", "Y": "the level last driven, kept",
                 "model": "IQ (kept)"})
    for v, y in (("1", "vdd (1)"), ("0", "0 (0)"), ("N", "vdd/2, returned")):
        rows.append({"state": "reverse" if v != "N" else "reverse, returned", **rev, af: "-", ar: v,
                     "Y": y, "model": {"1": "1'b1", "0": "1'b0", "N": "1'bx"}[v]})
    rows.append({"state": "released, neutral", **off, af: "-", ar: "-",
                 "Y": "vdd/2 kept (after the return)", "model": "1'bx (kept)"})
    for v, y in (("1", "vdd (1)"), ("0", "0 (0)")):
        rows.append({"state": "both on (static mode)", **both, af: v, ar: v, "Y": y,
                     "model": {"1": "1'b1", "0": "1'b0"}[v]})
    return rows


def function_section(f: dict) -> list[str]:
    cell = f["cell"]
    mod = get(cell)
    p = pins(mod)
    cols = [p[k] for k in ("fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b", "fwd_data", "rev_data")]
    lines = ["## Function", "",
             f"Forward transparent: {p['fwd_gate']} on ({p['fwd_gate']} at vdd, {p['fwd_gate_b']} at 0), "
             f"{mod.output} = {p['fwd_data']}. Held: both gates off, {mod.output} keeps its level on its "
             f"own node. Reverse: {p['rev_gate']} on, {mod.output} = {p['rev_data']}; {p['rev_data']} "
             f"then returns to vdd/2 and takes {mod.output} with it. Released, neutral: both off again "
             f"with {mod.output} at vdd/2, ready for the next item. The last column is the Verilog "
             f"model's value (lib/{cell}.v: 1'bx is vdd/2; the model keeps the level last driven "
             "while both gates are off). The Liberty names the forward path a latch (enable "
             f"{p['fwd_gate']}, data_in {p['fwd_data']}, {mod.output} = IQ) and the reverse path "
             f"three-state arcs of {p['rev_gate']} beside it.", "",
             "| state | " + " | ".join(cols) + f" | {mod.output} | model |",
             "|" + "---|" * (len(cols) + 3)]
    for r in function_rows(cell):
        lines.append(f"| {r['state']} | " + " | ".join(LEVEL[r[c]] for c in cols) +
                     f" | {r['Y']} | {r['model']} |")
    lines += ["", f"Both gates on with {p['fwd_data']} and {p['rev_data']} at different levels is no "
                  "state of either mode (the two data pins would drive each other through the node); "
                  "the model gives 1'bx there.", ""]
    return lines


def cycle_rows(cell: str) -> list[tuple[str, list[str]]]:
    """(source, its level word at each boundary of one cycle) from latch.symbols and
    expected_y over the data items: 'v' where the item's bit stands."""
    mod = get(cell)
    items = latch.data(mod)
    per = [latch.symbols(mod, it) | {mod.output: latch.expected_y(mod, it)} for it in items]
    out = []
    for s in per[0]:
        row = []
        for k in range(latch.TICKS):
            syms = {p[s][k] for p in per}
            row.append(LEVEL[syms.pop()] if len(syms) == 1 else "v")
        out.append((s, row))
    return out


READ_WORDS = {0: "rest", latch.ON["F"][1]: "end of F's flat", latch.HELD[1]: "end of the hold",
              latch.ON["R"][1]: "end of R's flat"}


def cycle_section(f: dict) -> list[str]:
    cell = f["cell"]
    mod = get(cell)
    events = []
    for src, (a, b) in sorted(latch.RAMPS.items(), key=lambda kv: kv[1]):
        words = pictures.LATCH_EVENTS.get(src, (f"{src} ramps", f"{src} ramps back"))
        events += [(a, words[0]), (b, words[1])]
    ons = []
    for gate, (b, data, sym) in latch.turn_ons(mod).items():
        ons.append(f"{gate} starts to turn on at boundary {b} with {data} and {mod.output} both "
                   + ("at vdd/2" if sym == "N" else "at the item's level"))
    h0, h1 = latch.HELD
    lines = ["## Latch cycle", "",
             f"![{cell} latch cycle]({cell}_timing.svg)", "",
             f"One data item is one cycle of {latch.TICKS} ticks, each one ramp time T "
             "(lasplit/sim/latch.py, drawn from its tables): " +
             "; ".join(f"tick {t}: {w}" for t, w in sorted(events)) + ". " + "; ".join(ons) +
             ": each gate turns on with no voltage across it and off with no current through it. "
             f"{mod.output} is held with both gates off at boundaries {h0} to {h1}, and read "
             "(spec [levels]) at the dashed red boundaries " +
             ", ".join(f"{k} ({READ_WORDS[k]})" for k in latch.READ) + ". Levels at each boundary "
             "(v: the item's bit, vdd for a 1 and 0 for a 0):", "",
             "| source | " + " | ".join(str(k) for k in range(latch.TICKS)) + " |",
             "|" + "---|" * (1 + latch.TICKS)]
    for s, row in cycle_rows(cell):
        lines.append(f"| {s} | " + " | ".join(row) + " |")
    lines.append("| read | " + " | ".join("read" if k in latch.READ else "" for k in range(latch.TICKS)) + " |")
    return lines + [""]


def static_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    p = pins(mod)
    F, R, Y = p["fwd_gate"], p["rev_gate"], mod.output
    return ["## Static mode", "",
            f"The bidirectional latch can also run in a static mode (Lecture notes on SCRL, MIT "
            f"reversible-computing course, the bidirectional latch): {Y} joined at all times to one "
            f"input or the other, {R} turning on before {F} turns off and {F} turning on before {R} "
            f"turns off, so that leakage cannot take the level off the held node. The notes "
            "recommend it near the slowest ramps that leakage allows. It is not characterized "
            f"here: the bench, the Liberty and every figure of this page are of the cycle above, "
            f"where {Y} is held with both gates off (boundaries {latch.HELD[0]} to {latch.HELD[1]}; "
            "the leakage of a held node is in the Liberty figures below).", ""]


def names_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    p = pins(mod)
    kit = f["kit"]
    return ["## Pin names", "",
            f"{', '.join(p.values())} and {mod.output}: each data pin and gate by its direction "
            f"(forward, reverse), not the kit's latch names. The kit latch's D, "
            f"GATE and Q ({kit}) name one data input and one enable; this cell has two of each, of "
            f"equal standing (forward and reverse), and {mod.output} is an SCRL level that the next stage reads as it reads a "
            f"gate's {mod.output}.", ""]


def _range(lo: float, hi: float) -> str:
    return f"{lo:.4f}..{hi:.4f}"


def proof_section(f: dict) -> list[str]:
    cell = f["cell"]
    mod = get(cell)
    a = f["audits"]
    gates = list(latch.turn_ons(mod))
    want = {bit: latch.expected_y(mod, (bit,)) for bit in (1, 0)}
    ramps = ",".join(f"{r:g}n" for r in AUDIT_RAMPS)
    lines = ["## Transient proof (audit runs)", "",
             f"`lasplit sim {cell} --corner {','.join(CORNERS)} --ramps {ramps} --tag {AUDIT_TAG}` "
             f"(make sim): the extracted cell, {f['kit']} beside it in the same run, "
             f"{REF_LOAD_FF:g} fF on {mod.output}, one rest cycle (not read) then the data 1, 0 three "
             f"times. {mod.output} at each read boundary (V), the range over the data cycles that "
             "pass the item; wanted: " +
             "; ".join(f"at {k} " + ("vdd/2" if want[1][k] == "N" else "the item's level")
                       for k in latch.READ) + " (spec [levels]).", "",
             "| corner | ramp (ns) | item | " +
             " | ".join(f"{mod.output} at {k}, {READ_WORDS[k]} (V)" for k in latch.READ) + " | levels |",
             "|" + "---|" * (4 + len(latch.READ))]
    for c in CORNERS:
        for t in AUDIT_RAMPS:
            x = a[(c, t)]
            verdict = ("reads right" if x["levels_ok"] else
                       f"misses {x['n_level_errors']} read boundaries")
            for bit in (1, 0):
                lines.append(f"| {c} | {t:g} | {bit} | " +
                             " | ".join(_range(*x["levels"][(bit, k)]) for k in latch.READ) +
                             f" | {verdict} |")
    lines += ["", "Each gate's largest voltage across it as it starts to turn on (|AF - Y| for F, "
                  "|AR - Y| for R, every data cycle) against the spec's [rules] event_v; energy per "
                  f"item over the last period, every source, {f['kit']} beside it; and the adiabatic "
                  "audit (`lasplit rules`, lasplit.sim.rules) of the same waves from the first data "
                  "cycle: the largest candidate of rule S (a non-adiabatic event), Q (a squelch's "
                  "stranded energy) and H (a fight on a flat top) at each ramp, with the switch "
                  "(data pin - Y) or power-clock it is on, and the events reported over the limits:", "",
             "| corner | ramp (ns) | turn-on " + " / ".join(gates) + " (mV) | E/item (fJ) | "
             f"{f['kit']} (fJ) | ratio | S (aJ) | Q (aJ) | H (nW) | reported |",
             "|" + "---|" * 10]
    for c in CORNERS:
        for t in AUDIT_RAMPS:
            x = a[(c, t)]
            lw = x["largest_words"]
            lines.append(f"| {c} | {t:g} | " + " / ".join(_g(x["turn_on_mv"][g]) for g in gates) +
                         f" | {_g(x['e_item_fj'])} | {_g(x['inv_e_item_fj'])} | {_g(x['ratio'])} | "
                         f"{lw['S']} | {lw['Q']} | {lw['H']} | {x['reported']} |")
    lines += ["", "Limits at each corner's vdd (spec [rules]; S and Q scale with vdd squared):", "",
              "| corner | vdd (V) | event_v (mV) | S (aJ) | Q (aJ) | H (nW) |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        lim = a["limits"][c]
        lines.append(f"| {c} | {lim['vdd']:g} | {_g(lim['event_v'] * 1e3)} | {_g(lim['S'])} | "
                     f"{_g(lim['Q'])} | {_g(lim['H'])} |")
    bad = [(c, t) for c in CORNERS for t in AUDIT_RAMPS if not a[(c, t)]["turn_on_ok"]]
    lines += ["", ("Every turn-on is within event_v." if not bad else
                   "Turn-ons past event_v at " + ", ".join(f"{c} {t:g} ns" for c, t in bad) + ".")]
    return lines + [""]


def energy_section(f: dict) -> list[str]:
    cell, kit, fit = f["cell"], f["kit"], f["fit"]
    sweep = ",".join(f"{r:g}n" for r in W["energy_sweep_ns"])
    lines = [f"## Energy per cycle (one data item), tt, {W['reference_load_ff']:g} fF load", "",
             f"`lasplit sim {cell} --corner tt --ramps {sweep}` (make sim): the extracted cell, "
             f"{SOURCES_WORDS} (the load's charge comes from AF and goes back to AR); {kit} on the "
             "same load and data in the same run (D one edge an item, GATE pulsed once an item, "
             "Q one transition an item). Data: 1, 0, repeated; one item is the latch's cycle of "
             f"{latch.TICKS} ramp times (lasplit/sim/latch.py), energy over the last period.", "",
             f"| ramp (ns) | {cell} (fJ) | {kit} (fJ) | ratio |", "|---|---|---|---|"]
    for t, r in f["energy"].items():
        lines.append(f"| {t:g} | {r['e_item_fj']:.4g} | {r['inv_e_item_fj']:.4g} | {r['ratio']:.4g} |")
    lines += ["", level_note(f["energy"])]
    bad = [(t, r) for t, r in f["energy"].items() if not r["turn_on_ok"]]
    lines += ["", "Every turn-on is within the spec's event_v at every ramp above." if not bad else
              "A gate turns on across more than the spec's event_v "
              f"({f['event_v'] * 1e3:g} mV) at " + ", ".join(
                  f"{t:g} ns (" + ", ".join(f"{g} {v * 1e3:.4g} mV" for g, v in r["turn_on_max_v"].items()
                                            if v > f["event_v"]) + ")" for t, r in bad) + "."]
    lines += ["", "## Energy against ramp time", "",
              f"![{cell} energy against ramp time]({cell}_energy.svg)", "",
              f"E(T) = a*T^n + b + c*T fitted over {', '.join(f'{t:g}' for t in W['energy_sweep_ns'])} ns:",
              f"n = {fit['n']:.3f} (target {energy.TARGET:g}, stated tolerance +-{f['tolerance']:g}: "
              f"{'met' if fit['within'] else 'NOT MET'}), a = {fit['a']:.4g} fJ ns^-n, "
              f"b = {fit['b']:.4g} fJ, c = {fit['c']:.4g} fJ/ns.", ""]
    return lines


def liberty_section(f: dict) -> list[str]:
    cell = f["cell"]
    mod = get(cell)
    p = pins(mod)
    libs = f["libs"]
    kinds = sorted({libs[c]["netlist"] for c in CORNERS})
    lines = [f"## Liberty at the reference point: {REF_RAMP_NS:g} ns ramps, {REF_LOAD_FF:g} fF", "",
             f"From lib/lasplit_{{{','.join(CORNERS)}}}.lib (`lasplit lib`, make corners; "
             f"lasplit.sim.latch_characterize on the {' and '.join(kinds)} netlist), each table at "
             f"the related pin's ramp {REF_RAMP_NS:g} ns and {REF_LOAD_FF:g} fF on {mod.output}. "
             f"AF, AR and {mod.output} are timed at the midpoint of their own swing (75 % rising, 25 % "
             "falling), the gates at vdd/2; transitions are 20-80 % of the own swing over 0.6. "
             f"{p['fwd_gate']} -> {mod.output} and the enable: the gate opening on its data pin "
             f"already at its level ({mod.output} left at vdd/2 by the other gate), not the cycle's "
             f"order; the disable: {mod.output} held at a rail, to the reverse gate's current at 1 % "
             "(no transition: the Liberty's 0). A negative delay: the gate's ramp is slow enough that "
             f"{mod.output} crosses its midpoint before the gate does.", "",
             f"| corner | arc | timing_type | cell_rise (ns) | cell_fall (ns) | rise_transition (ns) | "
             "fall_transition (ns) |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for (rel, ttype), v in libs[c]["arcs"].items():
            lines.append(f"| {c} | {rel} -> {mod.output} | {ttype} | " +
                         " | ".join(_g(v[k]) for k in DELAY_KINDS) + " |")
    lines += ["", f"Setup and hold against the gate's closing (falling) edge, data and gate ramps both "
                  f"{REF_RAMP_NS:g} ns. {p['fwd_data']} against {p['fwd_gate']}: setup of its departure "
                  f"from vdd/2 (rise_constraint to vdd, fall_constraint to 0), hold of its return "
                  f"(rise_constraint back from 0, fall_constraint back from vdd), {mod.output} at full swing. "
                  f"{p['rev_data']} against {p['rev_gate']}: setup of its return to vdd/2 (rise_constraint "
                  "back from 0, fall_constraint back from vdd), hold of its next departure "
                  f"(rise_constraint to vdd, fall_constraint to 0), {mod.output} left in the neutral band.", "",
              "| corner | check | data vs gate | rise_constraint (ns) | fall_constraint (ns) |",
              "|---|---|---|---|---|"]
    for c in CORNERS:
        for (data, ctype), v in libs[c]["checks"].items():
            lines.append(f"| {c} | {ctype} | {data} vs {pairs(mod)[data][0]} | "
                         f"{_g(v['rise_constraint'])} | {_g(v['fall_constraint'])} |")
    lines += ["", "Leakage: every source, both gates off, AF and AR at vdd/2, by the held level (the "
                  "Liberty's `when`; vdd/2 has no Boolean name: the group's comment), and "
                  "cell_leakage_power, the largest; in pW.", "",
              "| state | when | " + " | ".join(f"{c} (pW)" for c in CORNERS) + " |",
              "|" + "---|" * (2 + len(CORNERS))]
    first = libs[CORNERS[0]]
    for s in ("0", "1", "N"):
        when = first["leakage_when"].get(s)
        lines.append(f"| {LEAK_WORDS[s]} | {'`' + when + '`' if when else '(comment)'} | " +
                     " | ".join(_g(libs[c]["leakage"][s]) for c in CORNERS) + " |")
    lines.append("| cell_leakage_power | | " + " | ".join(_g(libs[c]["cell_leakage"]) for c in CORNERS) + " |")
    lines += ["", f"Energy per item (internal_power of {mod.output}, related pin {p['fwd_gate']}: the "
                  "latch's cycle, every source):", "",
              "| corner | energy per item (fJ) |", "|---|---|"]
    for c in CORNERS:
        lines.append(f"| {c} | {_g(libs[c]['energy_fj'])} |")
    return lines + [""]


def range_section(f: dict) -> list[str]:
    return range_lines(f, "related-pin ramps")


def interface_section(f: dict) -> list[str]:
    cell, kit = f["cell"], f["kit"]
    mod = get(cell)
    p = pins(mod)
    Y = mod.output
    libs = f["libs"]

    def worst(data: str, ctype: str) -> str:
        return ", ".join(f"{c} {_g(max(libs[c]['checks'][(data, ctype)].values()))} ns" for c in CORNERS)
    af_arc = libs[CORNERS[0]]["arcs"][(p["fwd_data"], "combinational")]
    slew = max(af_arc["rise_transition"], af_arc["fall_transition"])
    kmax = sorted({f["kit_inputs"][c]["max_transition"] for c in CORNERS})
    tracks = met2_use(f["lef_pins"], f["lef_obs"], mod.sites)
    free = [k for k in range(mod.sites) if k not in tracks]
    vdd = corner_table(CORNERS[0])["vdd_v"]
    e_half, e_full = 0.5 * REF_LOAD_FF * vdd ** 2, REF_LOAD_FF * vdd ** 2
    gates = "/".join(p[k] for k in ("fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b"))
    off, pitch = grid.TRACKS["met2_x"]
    return ["## Interface rules", "",
            f"- **What may drive {p['fwd_data']} and {p['rev_data']}**: SCRL levels only: a lasplit "
            f"cell's {Y} in phase (a gate's output or another latch's held node), or a source that "
            "rests at vdd/2 and moves as the cycle above: "
            f"{p['fwd_data']} valid at least the setup before {p['fwd_gate']}'s closing midpoint "
            f"({worst(p['fwd_data'], 'setup_falling')} at {REF_RAMP_NS:g} ns ramps, the worse edge) and "
            f"kept through the hold ({worst(p['fwd_data'], 'hold_falling')}); {p['rev_data']} back at "
            f"vdd/2 at least the setup before {p['rev_gate']}'s closing midpoint "
            f"({worst(p['rev_data'], 'setup_falling')}) and leaving no sooner than the hold "
            f"({worst(p['rev_data'], 'hold_falling')}). A kit cell's output may not: it never rests "
            "at vdd/2 and moves in a fraction of a ramp, so a gate would open across a voltage.",
            f"- **What drives {gates}**: ramps from rail to rail, {p['fwd_gate_b']} the complement of "
            f"{p['fwd_gate']} and {p['rev_gate_b']} of {p['rev_gate']}, in the order of the cycle "
            "above; each pin is a met2 track of its own, run from its block port with nothing between.",
            f"- **What {Y} may drive**: lasplit inputs (a gate's input, a latch's {p['fwd_data']}). A kit "
            f"cell input may NOT take {Y}: {Y} rests at vdd/2, where a CMOS input conducts from its "
            f"supply to ground, and its slew is the ramp: the Liberty gives {p['fwd_data']} -> {Y} "
            f"a transition of {_g(slew)} ns at {REF_RAMP_NS:g} ns ramps "
            f"({CORNERS[0]}, {REF_LOAD_FF:g} fF) against the kit's max_transition of "
            + ", ".join(f"{_g(v)} ns" for v in kmax) +
            f" on the inputs of {kit} (kit Liberty, " + ", ".join(CORNERS) + ").",
            f"- **Tracks the cell blocks**: met2 over its {mod.sites} sites (track k centred on x = "
            f"{off / 1000:g} + {pitch / 1000:g} k um): " +
            "; ".join(f"m2.{k} {', '.join(v)}" for k, v in sorted(tracks.items())) +
            (f"; free: {', '.join(f'm2.{k}' for k in free)}" if free else "; none free") + ".",
            f"- **Energy in a block**: OpenROAD/OpenSTA `report_power` adds a CMOS switching energy on "
            f"{Y} (C*V^2/2 to C*V^2 a transition: {e_half:.3g} to {e_full:.3g} fJ an item at "
            f"{REF_LOAD_FF:g} fF, {vdd:g} V) on top of the Liberty's internal energy "
            f"({_g(libs[CORNERS[0]]['energy_fj'])} fJ an item at {REF_RAMP_NS:g} ns, {CORNERS[0]}, "
            f"{REF_LOAD_FF:g} fF), which already includes charging and recovering the load: the true "
            "energy is the Liberty's alone.", ""]


# Reading a page back -------------------------------------------------------------------

def parse(text: str) -> dict:
    """The latch page's figures, read back: the pins table (role, layer, place, capacitance
    per corner), area, the sweep's energies and fit, the audit runs' levels, turn-ons,
    energies and largest S/Q/H, the Liberty's arcs, checks, leakage and energy per corner,
    the function and cycle tables."""
    from lasplit.views import datasheet as ds
    base = ds.parse(text)
    out = {k: base[k] for k in ("area_um2", "energy", "levels_missed", "n", "pins", "function")}
    m = re.search(rf"n = {NUM} \(target .*?\), a = {NUM} fJ ns\^-n, b = {NUM} fJ, c = {NUM} fJ/ns", text)
    out["fit"] = dict(zip("nabc", map(float, m.groups()))) if m else None
    proof = _section(text, "Transient proof")
    tables = [t for t in re.split(r"\n\n", proof) if t.startswith("|")]
    out["levels"], out["proof"], out["limits"] = {}, {}, {}
    if len(tables) >= 3:
        rows = _table(tables[0])
        reads = [int(re.match(r"\S+ at (\d+),", h).group(1)) for h in rows[0][3:-1]]
        for c, t, bit, *vals in rows[1:]:
            for k, v in zip(reads, vals[:-1]):
                lo, hi = map(float, v.split(".."))
                out["levels"][(c, float(t), int(bit), k)] = (lo, hi)
            out["levels"][(c, float(t), "verdict")] = vals[-1]
        rows = _table(tables[1])
        gates = re.match(r"turn-on (.*) \(mV\)", rows[0][2]).group(1).split(" / ")
        for c, t, ons, e, k, ratio, s, q, h, rep in rows[1:]:
            out["proof"][(c, float(t))] = {
                "turn_on_mv": dict(zip(gates, map(float, ons.split(" / ")))),
                "e_item_fj": float(e), "inv_e_item_fj": float(k), "ratio": float(ratio),
                "S": s, "Q": q, "H": h, "reported": int(rep)}
        for c, vdd, ev, s, q, h in _table(tables[2])[1:]:
            out["limits"][c] = {"vdd": float(vdd), "event_v_mv": float(ev), "S": float(s),
                                "Q": float(q), "H": float(h)}
    lib = _section(text, "Liberty at the reference point")
    tables = [t for t in re.split(r"\n\n", lib) if t.startswith("|")]
    out["arcs"], out["checks"], out["leakage"], out["lib_energy"] = {}, {}, {}, {}
    if len(tables) >= 4:
        for c, arc, ttype, *vals in _table(tables[0])[1:]:
            out["arcs"][(c, arc.split(" -> ")[0], ttype)] = dict(zip(DELAY_KINDS, (float(v) for v in vals)))
        for c, ctype, who, rise, fall in _table(tables[1])[1:]:
            data, gate = who.split(" vs ")
            out["checks"][(c, data, ctype)] = {"gate": gate, "rise_constraint": float(rise),
                                               "fall_constraint": float(fall)}
        rows = _table(tables[2])
        corners = [h.split()[0] for h in rows[0][2:]]
        for state, when, *vals in rows[1:]:
            out["leakage"][(state, when.strip("`"))] = dict(zip(corners, map(float, vals)))
        for c, e in _table(tables[3])[1:]:
            out["lib_energy"][c] = float(e)
    cyc = _table(_section(text, "Latch cycle"))
    out["cycle"] = {r[0]: r[1:] for r in cyc[1:]} if cyc else {}
    return out


# Writing -------------------------------------------------------------------------------

def pictures_of(cell: str, f: dict) -> dict[str, str]:
    """name -> SVG text of the page's pictures."""
    return {"layout": pictures.layout_svg(cell),
            "timing": pictures.latch_timing_svg(cell),
            "energy": pictures.energy_svg(cell, f["kit"], f["energy"], f["fit"], "tt",
                                          W["reference_load_ff"], SOURCES_WORDS)}


def write(cell: str, waves: Path, lib_dir: Path, out: Path, reports: Path | None = None) -> Path:
    """out/CELL.md and its pictures out/CELL_{layout,timing,energy}.svg, together. `reports`
    is the gates' (what a device buys); the latch has no device report and reads none."""
    f = figures(cell, Path(waves), Path(lib_dir))
    text = page(f)
    pics = pictures_of(cell, f)
    out = Path(out)
    files = {out / f"{cell}_{name}.svg": pics[name] for name in PICTURES}
    files[out / f"{cell}.md"] = text
    _write_together(files)
    return out / f"{cell}.md"
