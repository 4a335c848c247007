"""The datasheet of a cell: one page and its pictures, every figure read from the view or
run that holds it (no simulation here).

  lib/CELL.lef                 size, pins (layer, met2 track, place), the met2 the cell blocks
  lib/lasplit_CORNER.lib       PHI -> Y delays, pin capacitance, leakage by state, setup and
                               hold, operating conditions, the characterized ranges
  waves/CELL_tt.json           the energy sweep (extracted netlist, tt, reference load, the kit
                               counterpart in the same run) and its fit
  waves/CELL_C_audit.json      the audit runs at every Liberty corner: Y's levels there
  reports/CELL_without_D.json  what device D of the cell buys, where a committed report holds
                               it: figures measured by the test run the report names (a copy
                               of the netlist without D, a deliberate test bug of the tests)
  lasplit.cells.get(CELL)      roles, function, schematic, drawing; lasplit/sim/sequence.py
                               the cycle; the kit's LEF and Liberty its counterpart's figures

    lasplit datasheet scrl_inv_1 --waves waves --lib lib --out datasheets

writes datasheets/CELL.md with CELL_layout.svg, CELL_timing.svg and CELL_energy.svg beside
it (lasplit.views.pictures), all made before any is written and then written together.
A missing or damaged input is one LasplitError naming the file and the command that makes it.

Regeneration: the page and its pictures are the same bytes from the same views and runs
(no dates, no paths, fixed formats, picture coordinates to 0.1 px). Runs of one deck repeat
to the last digit; the extracted netlist must too: Magic writes its capacitors starting
anywhere in its table, and a deck with the same capacitors in another order moves the
energies by up to 1e-4 of themselves (500 ns) and the fit's floor b by 5e-4, enough to
change a fourth digit (lasplit.signoff.extract writes them in one order).
"""
from __future__ import annotations

import json
import os
import re
import tempfile
from contextlib import contextmanager
from pathlib import Path

from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.netlist import read_subckt
from lasplit.roles import CONTROL_ROLES, ROLE
from lasplit.sim import energy, sequence
from lasplit.spec import corner as corner_table
from lasplit.spec import spec
from lasplit.views import liberty, pictures

W = spec()["waveform"]
CORNERS = list(spec()["signoff"]["liberty_corners"])
AUDIT_RAMPS = [float(r) for r in spec()["rules"]["audit_ramps_ns"]]
AUDIT_TAG = "audit"
REPORTS = tech.REPO / "reports"          # committed reports of what a device buys
REPORT_TEST = ".venv/bin/python -m pytest tests/test_optional.py -k report_is_the_measured"   # writes one
PICTURES = ("layout", "timing", "energy")
CONSTRAINT_TYPES = {"setup_rising": "setup", "hold_rising": "hold",
                    "setup_falling": "setup", "hold_falling": "hold"}

# what a port of each role is, in a word (lasplit.roles)
ROLE_TEXT = {r: x.words for r, x in ROLE.items()}
RAIL_TIES = {"power": "nwell", "ground": "pwell"}      # what the kit's taps tie each rail to


def sweep_ramps() -> str:
    return ",".join(f"{r:g}n" for r in W["energy_sweep_ns"])


def commands(cell: str, waves: Path, lib_dir: Path) -> dict[str, str]:
    """The command that makes each input of the page (the Makefile's, with these folders)."""
    get(cell)                                       # an unknown cell is refused here
    audit = (f"lasplit sim {cell} --corner {','.join(CORNERS)} --ramps "
             f"{','.join(f'{r:g}n' for r in AUDIT_RAMPS)} --tag {AUDIT_TAG} --out {waves}")
    out = {"lef": f"lasplit build {cell} --grid hd --out build --lib {lib_dir}` (make cells)",
           "liberty": f"lasplit lib --corner {','.join(CORNERS)} --out {lib_dir}` (make corners)",
           "sweep": f"lasplit sim {cell} --corner tt --ramps {sweep_ramps()} --out {waves}` (make sim)",
           "audit": f"{audit}` (make sim)",
           "report": f"{REPORT_TEST}` and commit the report it writes"}
    return {k: "`" + v for k, v in out.items()}


@contextmanager
def _reading(path: Path, command: str, what: str):
    """Any failure to read `path` as one line naming it and the command that makes it."""
    try:
        yield
    except LasplitError as exc:
        text = str(exc)
        raise LasplitError(text if "run `" in text else f"{path}: {text}; run {command}") from None
    except (OSError, ValueError, KeyError, IndexError, TypeError) as exc:
        raise LasplitError(f"{path} is not a whole {what} ({type(exc).__name__}: "
                           f"{str(exc).splitlines()[0] if str(exc) else 'unreadable'}); run {command}") from None


def _text_of(path: Path, command: str, what: str) -> str:
    if not path.is_file():
        raise LasplitError(f"{what} missing: {path}; run {command}")
    with _reading(path, command, what):
        return path.read_text()


def sidecar(path: Path, command: str) -> dict:
    """The results of a run's sidecar (WAVES/NAME.json), refused whole unless readable."""
    text = _text_of(path, command, "run sidecar")
    with _reading(path, command, "run sidecar"):
        res = json.loads(text)["results"]
        rows = res["ramps"]
        for r in rows:
            float(r["ramp_ns"]), float(r["e_item_fj"]), bool(r["levels_ok"])
        return res


def lef_size(text: str, macro: str) -> tuple[float, float]:
    m = re.search(rf"MACRO\s+{re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise LasplitError(f"LEF: no SIZE for {macro}")
    return float(m.group(1)), float(m.group(2))


_PIN = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.S | re.M)


def lef_pins(text: str) -> dict[str, dict]:
    """pin -> {direction, use, rects: [(layer, (x0, y0, x1, y1) nm)]} of a LEF macro."""
    from lasplit.views.lef import _rects
    out = {}
    for m in _PIN.finditer(text):
        body = m.group(2)
        d = re.search(r"DIRECTION\s+(\w+)", body)
        u = re.search(r"USE\s+(\w+)", body)
        out[m.group(1)] = {"direction": d.group(1) if d else "?", "use": u.group(1) if u else "?",
                           "rects": _rects(body, f"pin {m.group(1)}")}
    return out


def met2_track(x0: int, x1: int) -> int | None:
    """The met2 track (grid.TRACKS met2_x) a shape stands on, by its centre; None if off."""
    off, pitch = grid.TRACKS["met2_x"]
    k, r = divmod((x0 + x1) // 2 - off, pitch)
    return k if r == 0 else None


def met2_use(pins: dict, obs: list, sites: int) -> dict[int, list[str]]:
    """met2 track -> what takes it over the cell: the pins standing on it, and the met2
    obstructions that come within half a pitch of its centre (with their y span)."""
    off, pitch = grid.TRACKS["met2_x"]
    out: dict[int, list[str]] = {}
    for p, lp in sorted(pins.items()):
        for layer, (x0, _, x1, _) in lp["rects"]:
            if layer == "met2" and met2_track(x0, x1) is not None:
                out.setdefault(met2_track(x0, x1), []).append(p)
    for layer, (x0, y0, x1, y1) in sorted(obs, key=lambda o: o[1]):
        if layer != "met2":
            continue
        for k in range(sites):
            c = off + k * pitch
            if x0 < c + pitch // 2 and x1 > c - pitch // 2:
                out.setdefault(k, []).append(f"OBS y {_um(y0)} to {_um(y1)}")
    return out


def _lib_group(path: Path, cell: str, command: str) -> liberty.Group:
    text = _text_of(path, command, "Liberty")
    with _reading(path, command, "Liberty"):
        lib = liberty.parse(text)
        lib.one("cell", cell)
        return lib


UNITS = {"pf": 1e3, "ff": 1.0, "nw": 1e3, "pw": 1.0, "uw": 1e6, "ns": 1.0}   # to fF, pW, ns


def _unit(lib: liberty.Group, name: str, path: Path) -> float:
    """The scale from the library's unit `name` to the page's (fF, pW, ns)."""
    text = ",".join(str(x) for x in lib.attrs.get(name, [])).replace('"', "").replace(" ", "").lower()
    m = re.fullmatch(r"([\d.]+),?([a-z]+)", text)
    if not m or m.group(2) not in UNITS:
        raise LasplitError(f"{path}: {name} '{text}' is not a unit the datasheet reads")
    return float(m.group(1)) * UNITS[m.group(2)]


def kit_input_limits(kit_cell: str) -> dict[str, dict]:
    """corner -> {max_transition (ns), capacitance (pF)} of the kit counterpart's inputs, from
    the kit's Liberty of each corner (spec corners kit_liberty): the largest max_transition
    and capacitance over its input pins."""
    out = {}
    for c in CORNERS:
        path = tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner_table(c)['kit_liberty']}.lib")
        text = path.read_text()
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(kit_cell)}"?\s*\)\s*\{{', text, re.M)
        if not m:
            raise LasplitError(f"{path}: no cell {kit_cell}")
        depth, pos = 1, m.end()
        while depth and pos < len(text):
            nxt = re.compile(r"[{}]").search(text, pos)
            if not nxt:
                break
            depth += 1 if nxt.group(0) == "{" else -1
            pos = nxt.end()
        default = re.search(r"default_max_transition\s*:\s*([\d.]+)", text[:m.start()])
        group = liberty.parse(f'library ("kit") {{\n{text[m.start():pos]}\n}}\n').one("cell", kit_cell)
        trans, caps = [], []
        for p in group.find("pin"):
            if p.attrs.get("direction", [""])[0] != "input":
                continue
            mt = p.attrs.get("max_transition") or ([default.group(1)] if default else None)
            if mt:
                trans.append(float(mt[0]))
            caps.append(float(p.attr("capacitance")))
        if not trans:
            raise LasplitError(f"{path}: no max_transition on the inputs of {kit_cell}")
        out[c] = {"max_transition": max(trans), "capacitance": max(caps)}
    return out


def constraints(lib: liberty.Group, cell: str) -> dict:
    """(kind, pin) -> {when, type, rise_constraint, fall_constraint: matrix, index_1, index_2}
    for every setup or hold group of the cell's inputs (kind 'setup' or 'hold')."""
    mod = get(cell)
    out = {}
    c = lib.one("cell", cell)
    for pin in mod.inputs:
        for t in c.one("pin", pin).find("timing"):
            typ = t.attrs.get("timing_type", [""])[0]
            if typ not in CONSTRAINT_TYPES:
                continue
            entry = {"type": typ, "when": t.attrs.get("when", [""])[0],
                     "related": t.attrs.get("related_pin", [""])[0]}
            for kind in ("rise_constraint", "fall_constraint"):
                tab = t.one(kind)
                entry[kind] = tab.matrix()
                entry["index_1"], entry["index_2"] = tab.floats("index_1"), tab.floats("index_2")
            out[(CONSTRAINT_TYPES[typ], pin)] = entry
    return out


def liberty_figures(lib: liberty.Group, cell: str, path: Path) -> dict:
    """What the page reads from one corner's Liberty."""
    mod = get(cell)
    c = lib.one("cell", cell)
    cap = _unit(lib, "capacitive_load_unit", path)
    leak = _unit(lib, "leakage_power_unit", path)
    if _unit(lib, "time_unit", path) != 1.0:
        raise LasplitError(f"{path}: time_unit is not 1ns")
    op = lib.one("operating_conditions")
    pins = {}
    for p in mod.inputs + [mod.port(r) for r in CONTROL_ROLES if r in mod.kind.roles]:
        g = c.one("pin", p)
        pins[p] = {k: float(g.attr(a)) * cap for k, a in
                   (("rise", "rise_capacitance"), ("fall", "fall_capacitance"))}
    y = c.one("pin", mod.output)
    delay = liberty.arc(lib, cell, "cell_rise", next(iter(liberty.arcs(lib, cell, "cell_rise"))))
    load_pf = W["reference_load_ff"] * 1e-3
    return {
        "op": {"name": op.args[0] if op.args else "", "voltage": float(op.attr("voltage")),
               "temperature": float(op.attr("temperature"))},
        "pins": pins,
        "leakage": {g.attr("when"): float(g.attr("value")) * leak for g in c.find("leakage_power")},
        "constraints": constraints(lib, cell),
        "ramps": delay.floats("index_1"), "loads_ff": [x * cap for x in delay.floats("index_2")],
        "max_capacitance_ff": float(y.attr("max_capacitance")) * cap if "max_capacitance" in y.attrs else None,
        "delays": {t: {k: liberty.worst(lib, cell, k, t, load_pf) for k in liberty.DELAY_KINDS}
                   for t in W["ramps_ns"]},
        "energy_fj": {t: liberty.lookup(liberty.arc(lib, cell, "rise_power"), t, load_pf) * 1e3
                      for t in W["ramps_ns"]},
    }


def schematic_links(cell: str) -> dict[str, str]:
    """port -> what it connects to in the hand schematic (gates, channels, bodies)."""
    mod = get(cell)
    sub = read_subckt(mod.schematic, cell)
    out = {}
    for port in mod.ports:
        gates = [f["name"] for f in sub.fets if f["g"] == port]
        chans = [f["name"] for f in sub.fets if port in (f["d"], f["s"])]
        bodies = [f["type"] for f in sub.fets if f["b"] == port]
        parts = []
        if gates:
            parts.append("gate of " + ", ".join(gates))
        if chans:
            parts.append("channel of " + ", ".join(chans))
        for t in "pn":
            n = bodies.count(t)
            if n:
                parts.append(f"body of {n} {t}fet{'s' if n > 1 else ''}")
        role = mod.roles[port]
        if not parts and role in RAIL_TIES:
            parts.append(f"no device: the kit's tap cells tie it to {mod.port(RAIL_TIES[role])}")
        out[port] = "; ".join(parts) or "no device"
    return out


def function_rows(cell: str) -> list[dict]:
    """The function with its neutral and released states, as the Verilog model states them
    (lasplit/views/verilog.py): Y = FUNCTION while the rails split and the pass gate is on,
    neutral (vdd/2, 1'bx) while the pass gate is on and the rails rest, released (z) while
    the pass gate is off. Levels: '1' vdd, '0' 0 V, 'N' vdd/2, '-' any."""
    mod = get(cell)
    hi, lo, pg, pgb = (mod.port(r) for r in ("rail_hi", "rail_lo", "pass", "pass_b"))
    f = mod.function()
    rows = []
    for state, y in f.table().items():
        rows.append({hi: "1", lo: "0", pg: "1", pgb: "0",
                     **{p: str(b) for p, b in zip(mod.inputs, state)}, "Y": str(y)})
    rows.append({hi: "N", lo: "N", pg: "1", pgb: "0", **{p: "-" for p in mod.inputs}, "Y": "N"})
    rows.append({hi: "-", lo: "-", pg: "0", pgb: "1", **{p: "-" for p in mod.inputs}, "Y": "Z"})
    return rows


LEVEL_WORDS = {"1": "vdd", "0": "0", "N": "vdd/2", "-": "any"}
Y_WORDS = {"1": "vdd (1)", "0": "0 (0)", "N": "vdd/2, neutral", "Z": "released"}
MODEL = {"1": "1'b1", "0": "1'b0", "N": "1'bx", "Z": "1'bz"}


def _audit_levels(cell: str, waves: Path, cmd: str) -> dict:
    """(corner, ramp) -> (levels_ok, read boundaries missed, of them in the first cycle: the
    run starts from the operating point at rest) of the audit runs."""
    out = {}
    for c in CORNERS:
        path = waves / f"{cell}_{c}_{AUDIT_TAG}.json"
        res = sidecar(path, cmd)
        got = sorted(float(r["ramp_ns"]) for r in res["ramps"])
        if got != sorted(AUDIT_RAMPS):
            raise LasplitError(f"{path}: ramps {got} ns, not the audit's {AUDIT_RAMPS}; run {cmd}")
        for r in res["ramps"]:
            errs = r.get("level_errors", [])
            out[(c, float(r["ramp_ns"]))] = (bool(r["levels_ok"]), len(errs),
                                             sum(1 for e in errs if int(e["boundary"]) < sequence.TICKS))
    return out


def lef_figures(cell: str, lib_dir: Path, cmd: dict[str, str]) -> tuple:
    """(width, height (um), pins (lef_pins), obstructions, the kit counterpart's width and
    height) from lib_dir/CELL.lef and the kit's LEF; a missing folder, file or pin is one
    LasplitError naming the command that makes it (cmd: commands())."""
    mod = get(cell)
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise LasplitError(f"lib folder missing: {lib_dir}; run {cmd['lef']} and {cmd['liberty']}")
    lef_path = lib_dir / f"{cell}.lef"
    lef_text = _text_of(lef_path, cmd["lef"], "LEF")
    with _reading(lef_path, cmd["lef"], "LEF"):
        w, h = lef_size(lef_text, cell)
        pins = lef_pins(lef_text)
        from lasplit.views.lef import obstructions
        obs = obstructions(lef_text)
        missing = sorted(set(mod.ports) - set(pins))
        if missing:
            raise LasplitError(f"no pin {', '.join(missing)}")
    kw, kh = lef_size(tech.ref_file("lef", "lef").read_text(), mod.kit)
    return w, h, pins, obs, kw, kh


def sweep_figures(cell: str, waves: Path, cmd: dict[str, str]) -> tuple[dict, dict]:
    """(ramp -> row, results) of the tt energy sweep's sidecar (WAVES/CELL_tt.json), refused
    unless it holds the reference load, every ramp of the spec's sweep and the fit."""
    side = Path(waves) / f"{cell}_tt.json"
    res = sidecar(side, cmd["sweep"])
    if res.get("load_ff") != W["reference_load_ff"]:
        raise LasplitError(f"{side}: load {res.get('load_ff')} fF, not the reference "
                           f"{W['reference_load_ff']} fF; run {cmd['sweep']}")
    rows = {float(r["ramp_ns"]): r for r in res["ramps"]}
    missing = [t for t in W["energy_sweep_ns"] if t not in rows]
    if missing or not res.get("fit"):
        raise LasplitError(f"{side}: not the whole energy sweep (missing "
                           f"{', '.join(f'{t:g}' for t in missing) or 'the fit'} ns); run {cmd['sweep']}")
    return rows, res


def figures(cell: str, waves: Path, lib_dir: Path, reports: Path | None = None) -> dict:
    """Every figure of the datasheet, from the views, the runs and the committed device
    reports (REPORTS unless `reports` is given; no simulation here)."""
    reports = REPORTS if reports is None else Path(reports)
    mod = get(cell)
    waves, lib_dir = Path(waves), Path(lib_dir)
    cmd = commands(cell, waves, lib_dir)
    w, h, pins, obs, kw, kh = lef_figures(cell, lib_dir, cmd)
    rows, res = sweep_figures(cell, waves, cmd)
    libs = {}
    for c in CORNERS:
        path = lib_dir / f"{liberty.library_name(c)}.lib"
        lib = _lib_group(path, cell, cmd["liberty"])
        with _reading(path, cmd["liberty"], "Liberty"):
            libs[c] = liberty_figures(lib, cell, path)
    audits = _audit_levels(cell, waves, cmd["audit"])
    devices = {}
    for path in sorted(Path(reports).glob(f"{cell}_without_*.json")):
        r = device_report(path, cell, cmd["report"])
        devices[r["device"]] = r
    return {"cell": cell, "kit": mod.kit, "summary": mod.summary, "function": mod.function().text,
            "inputs": mod.inputs, "devices": devices, "reverse": _reverse(mod),
            "data": ", ".join("".join(map(str, it)) for it in sequence.data(mod)),
            "width_um": w, "height_um": h, "area_um2": w * h, "kit_area_um2": kw * kh,
            "energy": {t: rows[t] for t in W["energy_sweep_ns"]},
            "fit": res["fit"], "tolerance": energy.TOLERANCE,
            "delays": {c: f["delays"] for c, f in libs.items()}, "libs": libs,
            "lef_pins": pins, "lef_obs": obs, "audits": audits, "links": schematic_links(cell),
            "kit_inputs": kit_input_limits(mod.kit)}


def _reverse(mod) -> str:
    """The reverse gate as the datasheet names it (sequence.wiring)."""
    rev, nets = sequence.wiring(mod)["R"]
    src = nets[get(rev).inputs[0]]
    return f"{rev} fed {'its input ' + src if src in mod.inputs else '!Y from a source of the bench'}"


def _count(n: int, one: str, many: str) -> str:
    return f"{n} {one if n == 1 else many}"


def _g(x: float) -> str:
    return f"{x:.4g}"


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") if nm % 10 else f"{nm / 1000:.2f}"


# The page ----------------------------------------------------------------------------

def page(f: dict) -> str:
    cell, kit = f["cell"], f["kit"]
    lines = [f"# {cell}", "",
             f"{f['summary'][0].upper()}{f['summary'][1:]}: Y = {f['function']} while PHI/PHI_B are",
             "split and the pass gate P/P_B is on. Figures from simulation of the extracted layout",
             "(combined sky130 models); no silicon claims. Generated by `lasplit datasheet` from",
             "lib/ (LEF, Liberty at " + ", ".join(CORNERS) + ") and the runs in waves/.", "",
             f"![{cell} layout]({cell}_layout.svg)", ""]
    lines += pins_section(f)
    lines += function_section(f)
    lines += sequence_section(f)
    lines += area_section(f)
    lines += energy_section(f)
    lines += delay_section(f)
    lines += constraint_section(f)
    lines += leakage_section(f)
    lines += range_section(f)
    lines += interface_section(f)
    for dev, r in f["devices"].items():
        lines += device_section(f, dev, r)
    return "\n".join(lines) + "\n"


def pins_section(f: dict, words: dict[str, str] = ROLE_TEXT,
                 beside: str = " beside its reverse gate") -> list[str]:
    """The pins table (words: what a port of each role is; beside: what else is on Y's
    node, said after its largest load)."""
    mod = get(f["cell"])
    lines = ["## Pins", "",
             "Layer and place from the LEF (met2 track k is centred on x = "
             f"{grid.TRACKS['met2_x'][0] / 1000:g} + {grid.TRACKS['met2_x'][1] / 1000:g} k um); "
             "capacitance rise / fall from the Liberty of each corner; what each pin connects to "
             f"from the hand schematic (schematics/{f['cell']}.cdl).", "",
             "| pin | role | direction | layer | place (um) | " +
             " | ".join(f"C {c} rise / fall (fF)" for c in CORNERS) + " | connects to |",
             "|" + "---|" * (6 + len(CORNERS))]
    for p in mod.ports:
        role = mod.roles[p]
        lp = f["lef_pins"][p]
        layer, (x0, y0, x1, y1) = lp["rects"][0]
        if layer == "met2" and met2_track(x0, x1) is not None:
            place = f"track m2.{met2_track(x0, x1)}, y {_um(y0)} to {_um(y1)}"
        elif role in ("power", "ground"):
            place = f"{'top' if role == 'power' else 'bottom'} rail, y {_um(y0)} to {_um(y1)}"
        else:
            place = f"x {_um(x0)} to {_um(x1)}, y {_um(y0)} to {_um(y1)}"
        caps = []
        for c in CORNERS:
            pc = f["libs"][c]["pins"].get(p)
            caps.append(f"{_g(pc['rise'])} / {_g(pc['fall'])}" if pc else "-")
        lines.append(f"| {p} | {role} ({words[role]}) | {lp['direction'].lower()} "
                     f"({lp['use'].lower()}) | {layer} | {place} | " + " | ".join(caps) +
                     f" | {f['links'][p]} |")
    out_max = f["libs"][CORNERS[0]]["max_capacitance_ff"]
    lines += ["", f"{mod.output} drives at most {_g(out_max)} fF (Liberty max_capacitance, the "
                  f"largest characterized load){beside}." if out_max else "", ""]
    return lines


def function_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    rows = function_rows(f["cell"])
    cols = [mod.port(r) for r in ("rail_hi", "rail_lo", "pass", "pass_b")] + mod.inputs
    lines = ["## Function", "",
             f"{mod.output} = {f['function']} while the rails split and the pass gate is on; "
             f"neutral (vdd/2) while the pass gate is on and the rails rest at vdd/2; released "
             "while the pass gate is off (the reverse gate then holds the node). The last column "
             f"is the Verilog model's value (lib/{f['cell']}.v: 1'bx is vdd/2, 1'bz released).", "",
             "| " + " | ".join(cols) + f" | {mod.output} | model |",
             "|" + "---|" * (len(cols) + 2)]
    for r in rows:
        lines.append("| " + " | ".join(LEVEL_WORDS[r[c]] for c in cols) +
                     f" | {Y_WORDS[r['Y']]} | {MODEL[r['Y']]} |")
    lines += ["", "An input at vdd/2 while the rails split is no state of the cycle: the inputs are "
                  "valid before PHI splits (by the setup) and return only after both gates merge; "
                  "the model gives 1'bx there.", ""]
    return lines


def sequence_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    rev, nets = sequence.wiring(mod)["R"]
    rin = nets[get(rev).inputs[0]]
    events = []
    for src, (a, b) in sorted(sequence.RAMPS.items(), key=lambda kv: kv[1]):
        words = pictures.EVENTS.get(src, (f"{src} ramps", f"{src} ramps back"))
        events += [(a, words[0]), (b, words[1])]
    return ["## Power-clock sequence", "",
            f"![{f['cell']} SCRL cycle]({f['cell']}_timing.svg)", "",
            f"One data item is one cycle of {sequence.TICKS} ticks, each one ramp time T "
            "(lasplit/sim/sequence.py, drawn from its tables): " +
            "; ".join(f"tick {t}: {w}" for t, w in sorted(events)) + ". "
            f"The reverse gate R ({rev}, rails PSI/PSI_B, its pass gate the complement of F's) "
            f"is fed {'the input ' + rin if rin in mod.inputs else rin + ' = !Y from a source of its own'}; "
            "F hands Y to R by one swing of P. Y is read (spec [levels]) at the dashed red "
            "boundaries " + ", ".join(str(k) for k in sequence.READ) + ".", ""]


def area_section(f: dict) -> list[str]:
    kit = f["kit"]
    return ["## Area", "",
            "| cell | size (um) | area (um2) |", "|---|---|---|",
            f"| {f['cell']} | {f['width_um']:.2f} x {f['height_um']:.2f} | {f['area_um2']:.4f} |",
            f"| {kit} | | {f['kit_area_um2']:.4f} |",
            f"| ratio | | {f['area_um2'] / f['kit_area_um2']:.3f} |", ""]


def energy_section(f: dict) -> list[str]:
    kit, fit = f["kit"], f["fit"]
    lines = [f"## Energy per cycle (one data item), tt, {W['reference_load_ff']:g} fF load", "",
             "All sources: power-clocks, pass-gate drives, inputs, rails; with the reverse gate that",
             f"restores Y ({f['reverse']}); {kit} on the same load and data (one transition per item)",
             f"in the same run. Data: {f['data']}, repeated (the output alternates item by item).",
             f"One item is the SCRL cycle of {sequence.TICKS} ramp times (lasplit/sim/sequence.py).", "",
             f"| ramp (ns) | {f['cell']} (fJ) | {kit} (fJ) | ratio |", "|---|---|---|---|"]
    for t, r in f["energy"].items():
        lines.append(f"| {t:g} | {r['e_item_fj']:.4g} | {r['inv_e_item_fj']:.4g} | {r['ratio']:.4g} |")
    lines += ["", level_note(f["energy"])]
    if kit == tech.KIT_INV:          # the library's goal is its inverter's against inv_1
        lines += ["", goal_note(f["energy"])]
    lines += ["", "## Energy against ramp time", "",
              f"![{f['cell']} energy against ramp time]({f['cell']}_energy.svg)", "",
              f"E(T) = a*T^n + b + c*T fitted over {', '.join(f'{t:g}' for t in W['energy_sweep_ns'])} ns:",
              f"n = {fit['n']:.3f} (target {energy.TARGET:g}, stated tolerance +-{f['tolerance']:g}: "
              f"{'met' if fit['within'] else 'NOT MET'}), a = {fit['a']:.4g} fJ ns^-n, "
              f"b = {fit['b']:.4g} fJ, c = {fit['c']:.4g} fJ/ns.", ""]
    return lines


def delay_section(f: dict) -> list[str]:
    lines = [f"## PHI split -> Y, {W['reference_load_ff']:g} fF (Liberty)", "",
             "Delay from the midpoint of PHI's swing to the midpoint of Y's own swing; transition",
             "20-80 % of the own swing over 0.6 (the ramp-time equivalent); the slowest input state.", "",
             "| corner | ramp (ns) | cell_rise (ns) | cell_fall (ns) | rise_transition (ns) | fall_transition (ns) |",
             "|---|---|---|---|---|---|"]
    for c, by_t in f["delays"].items():
        for t, d in by_t.items():
            lines.append(f"| {c} | {t:g} | {d['cell_rise']:.4g} | {d['cell_fall']:.4g} | "
                         f"{d['rise_transition']:.4g} | {d['fall_transition']:.4g} |")
    return lines + [""]


def _state_words(cell: str, when: str) -> str:
    """'A&!B' -> 'A=1, B=0' (the inputs only)."""
    mod = get(cell)
    terms = dict((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in when.split("&") if t)
    return ", ".join(f"{p}={terms[p]}" for p in mod.inputs if p in terms)


def constraint_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    kinds = sorted({k for c in CORNERS for (k, _) in f["libs"][c]["constraints"]},
                   key=lambda k: ("setup", "hold").index(k) if k in ("setup", "hold") else 2)
    lines = ["## Setup and hold (Liberty)", "",
             "Each input against PHI's split (related pin PHI, the midpoints of both swings), the other "
             "inputs at the state that makes Y depend on it (the Liberty's `when`). The edge is the input's "
             "own (Liberty rise_constraint / fall_constraint): for setup its leading edge (a 1 rises from "
             "vdd/2, a 0 falls), for hold its trailing edge (a 1 falls back to vdd/2, a 0 rises back). "
             "Rows: the input's ramp; columns: PHI's ramp.", ""]
    if "hold" in kinds:
        lines += ["Hold is the earliest return of the input (the midpoint of its trailing ramp, "
                  "after PHI's split midpoint) for which Y, read when F has handed it to the reverse "
                  "gate (the end of P's swing, two ticks after PHI's split in the SCRL cycle), still "
                  "holds its level; a negative hold means the input may go back before PHI's "
                  "midpoint, and the floor -(input ramp + PHI ramp)/2 that Y keeps its level with "
                  "the input already back at vdd/2. A clock scheme that hands Y over later after "
                  "the split needs the input longer by the difference. The SCRL cycle keeps every "
                  "input until the gates reading it have merged (no static current through a "
                  "split gate; in a block, the reverse gate that holds the node does so: "
                  "`lasplit.signoff.block.node_holds`).", ""]
    else:
        lines += ["The Liberty holds no hold constraint for this cell yet.", ""]
    for kind in kinds:
        idx2 = None
        body = []
        for c in CORNERS:
            for pin in mod.inputs:
                e = f["libs"][c]["constraints"].get((kind, pin))
                if e is None:
                    continue
                if idx2 is None:
                    idx2 = e["index_2"]
                elif e["index_2"] != idx2:
                    raise LasplitError(f"{f['cell']}: {kind} tables of different PHI ramps across corners")
                who = f"{pin} ({_state_words(f['cell'], e['when'])})" if e["when"] else pin
                for edge in ("rise", "fall"):
                    for t, row in zip(e["index_1"], e[f"{edge}_constraint"]):
                        body.append(f"| {kind} | {c} | {who} | {edge} | {t:g} | " +
                                    " | ".join(_g(v) for v in row) + " |")
        lines += [f"| kind | corner | input (others) | edge | input ramp (ns) | " +
                  " | ".join(f"PHI {t:g} ns" for t in idx2) + " |",
                  "|" + "---|" * (5 + len(idx2))] + body + [""]
    return lines


def leakage_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    whens = list(f["libs"][CORNERS[0]]["leakage"])
    pg = mod.port("pass")
    lines = ["## Leakage (Liberty)", "",
             "Power drawn from every source with the rails split and the inputs valid, by input "
             "state and pass gate (the Liberty's `when`), in pW.", "",
             "| state (when) | inputs | pass gate | " + " | ".join(f"{c} (pW)" for c in CORNERS) + " |",
             "|" + "---|" * (3 + len(CORNERS))]
    for w in whens:
        terms = w.split("&")
        on = pg in terms
        lines.append(f"| `{w}` | {_state_words(f['cell'], w)} | {'on' if on else 'off'} | " +
                     " | ".join(_g(f["libs"][c]["leakage"][w]) if w in f["libs"][c]["leakage"] else "-"
                                for c in CORNERS) + " |")
    return lines + [""]


def range_lines(f: dict, ramps_words: str) -> list[str]:
    """The operating range: each corner's operating conditions, the Liberty's index (its
    ramps named `ramps_words`) and the ramps of the tt sweep at which Y reads right."""
    first = f["libs"][CORNERS[0]]
    lines = ["## Operating range", "",
             "| corner | Liberty operating_conditions | voltage (V) | temperature (C) |", "|---|---|---|---|"]
    for c in CORNERS:
        op = f["libs"][c]["op"]
        lines.append(f"| {c} | {op['name']} | {op['voltage']:g} | {op['temperature']:g} |")
    ok = [t for t, r in f["energy"].items() if r["levels_ok"]]
    bad = [t for t, r in f["energy"].items() if not r["levels_ok"]]
    return lines + [
        "",
        f"Characterized (Liberty index): {ramps_words} {_g(min(first['ramps']))} to "
        f"{_g(max(first['ramps']))} ns, Y loads {_g(min(first['loads_ff']))} to "
        f"{_g(max(first['loads_ff']))} fF.",
        f"Y reads right (spec [levels]) in the tt energy sweep at "
        f"{', '.join(f'{t:g}' for t in ok) or 'no ramp'} ns"
        + (f"; it misses its levels at {', '.join(f'{t:g}' for t in bad)} ns." if bad else "."), ""]


def range_section(f: dict) -> list[str]:
    lines = range_lines(f, "input and PHI ramps")
    lines += ["Y's levels in the audit runs (`lasplit sim --tag audit`, every corner):", "",
              "| corner | " + " | ".join(f"{t:g} ns" for t in AUDIT_RAMPS) + " |",
              "|" + "---|" * (1 + len(AUDIT_RAMPS))]
    for c in CORNERS:
        cells = []
        for t in AUDIT_RAMPS:
            good, n, first = f["audits"][(c, t)]
            cells.append("reads right" if good else
                         f"reads right after the first cycle ({_count(n, 'miss', 'misses')} there, "
                         "starting from rest)" if n == first else
                         f"misses {_count(n, 'read boundary', 'read boundaries')}")
        lines.append(f"| {c} | " + " | ".join(cells) + " |")
    return lines + [""]


def interface_section(f: dict) -> list[str]:
    mod = get(f["cell"])
    cell, kit = f["cell"], f["kit"]
    ref_t = float(spec()["signoff"]["model_check_ramps_ns"][0])
    tt = f["libs"][CORNERS[0]]
    at_ref = {c: max(_lookup_constraint(e, ref_t) for (kind, _), e in f["libs"][c]["constraints"].items()
                     if kind == "setup") for c in CORNERS
              if any(k == "setup" for k, _ in f["libs"][c]["constraints"])}
    holds = {c: max(_lookup_constraint(e, ref_t) for (kind, _), e in f["libs"][c]["constraints"].items()
                    if kind == "hold") for c in CORNERS
             if any(k == "hold" for k, _ in f["libs"][c]["constraints"])}
    slew = max(tt["delays"][ref_t]["rise_transition"], tt["delays"][ref_t]["fall_transition"])
    kmax = {c: f["kit_inputs"][c]["max_transition"] for c in CORNERS}
    vdd = corner_table(CORNERS[0])["vdd_v"]
    c_ff = W["reference_load_ff"]
    e_half, e_full = 0.5 * c_ff * vdd ** 2, c_ff * vdd ** 2
    tracks = met2_use(f["lef_pins"], f["lef_obs"], mod.sites)
    free = [k for k in range(mod.sites) if k not in tracks]
    rev, _ = sequence.wiring(mod)["R"]
    inputs = "/".join(mod.inputs)
    lines = ["## Interface rules", ""]
    setup_words = (", ".join(f"{c} {_g(at_ref[c])} ns" for c in at_ref) +
                   f" at {ref_t:g} ns ramps, the worse input and edge; the table above for the others"
                   ) if at_ref else "the Liberty holds none"
    hold_words = (", ".join(f"{c} {_g(holds[c])} ns" for c in holds) + f" at {ref_t:g} ns ramps"
                  if holds else "not yet in the Liberty; the cycle holds the inputs until both gates "
                                f"have merged: R merges in tick {sequence.RAMPS['PSI'][1]}, the inputs "
                                f"return in tick {sequence.RAMPS['A'][1]}")
    lines += [f"- **What may drive {inputs}**: another lasplit cell's {mod.output} in SCRL phase (the "
              "next stage splits while this Y is valid), or a source that follows the input timing: "
              "valid (at vdd or 0) at least the setup before PHI's split midpoint (" + setup_words +
              "), held through the hold (" + hold_words + "), and resting at vdd/2 between items. "
              "A kit cell's output does not: it never rests at vdd/2 and switches in a fraction of a ramp.",
              f"- **What {mod.output} may drive**: lasplit inputs (its reverse gate's and the next "
              f"stage's). A kit cell input may NOT take {mod.output}: {mod.output} rests at vdd/2, where a "
              "CMOS input conducts from its supply to ground, and its slew is the ramp: the Liberty gives "
              f"a transition of {_g(slew)} ns at {ref_t:g} ns ramps ({CORNERS[0]}, "
              f"{W['reference_load_ff']:g} fF) against the kit's max_transition of "
              + ", ".join(f"{_g(v)} ns" for v in sorted(set(kmax.values()))) +
              f" on the inputs of {kit} (kit Liberty, " + ", ".join(CORNERS) + ").",
              f"- **Tracks the cell blocks**: met2 over its {mod.sites} sites: " +
              "; ".join(f"m2.{k} {', '.join(v)}" for k, v in sorted(tracks.items())) +
              (f"; free: {', '.join(f'm2.{k}' for k in free)}" if free else "; none free") +
              ". The power-clock and pass-gate pins run on met2 tracks of their own, each from its "
              "block port with nothing between (no buffer, no resizing, no clock tree); the met1 rails "
              "only bias the wells and join the kit rows' rails.",
              f"- **The reverse gate is in the figures**: every delay, transition and energy of the "
              f"Liberty (and of this page) is taken with {mod.output}'s node driven by F and its "
              f"reverse gate R ({rev}, sequence.wiring), plus the load index; the load is what else "
              f"{mod.output} drives. The energy per item counts every source of both gates and the load.",
              f"- **Energy in a block**: OpenROAD/OpenSTA `report_power` adds a CMOS switching energy on "
              f"{mod.output} (C*V^2/2 to C*V^2 a transition: {e_half:.3g} to {e_full:.3g} fJ an item at "
              f"{c_ff:g} fF, {vdd:g} V) on top of the Liberty's internal energy ({_g(tt['energy_fj'][ref_t])} fJ "
              f"an item at {ref_t:g} ns, {CORNERS[0]}, {c_ff:g} fF), which already includes charging and "
              "recovering the load: the true energy is the Liberty's alone. `lasplit energy NETLIST` "
              "reports a block's energy per cycle from the Liberty.", ""]
    return lines


def _lookup_constraint(e: dict, t: float) -> float:
    """A setup/hold table's worse edge at input ramp = PHI ramp = t (bilinear)."""
    vals = []
    for k in ("rise_constraint", "fall_constraint"):
        g = liberty.Group(k, [], {"index_1": [", ".join(map(str, e["index_1"]))],
                                  "index_2": [", ".join(map(str, e["index_2"]))],
                                  "values": [", ".join(str(v) for row in e[k] for v in row)]})
        vals.append(liberty.lookup(g, t, t))
    return max(vals)


def device_report(path: Path, cell: str, command: str) -> dict:
    """A committed report of what a device of `cell` buys (REPORTS/CELL_without_DEVICE.json:
    cell, device, purpose, run, patch, net, node, caught, corners, ramps_ns, and per corner
    "with" and "without": e_item_fj and floating per ramp, largest S and Q, reported, and
    node_levels per ramp and input state), refused whole unless every figure is there for
    every Liberty corner and audit ramp. Figures, never a simulation: the report names the
    test run that measured them."""
    text = _text_of(path, command, "device report")
    with _reading(path, command, "device report"):
        r = json.loads(text)
        if r["cell"] != cell or path.name != f"{cell}_without_{r['device']}.json":
            raise LasplitError(f"a report of {r['cell']} without {r['device']}, not of {cell} by its name")
        if r["corners"] != CORNERS or [float(t) for t in r["ramps_ns"]] != AUDIT_RAMPS:
            raise LasplitError(f"corners {r['corners']} and ramps {r['ramps_ns']} ns, not the audit's "
                               f"{CORNERS} and {AUDIT_RAMPS}")
        for k in ("device", "purpose", "run", "patch", "net", "node"):
            if not isinstance(r[k], str) or not r[k]:
                raise LasplitError(f"'{k}' is no text")
        if not isinstance(r["caught"], bool):
            raise LasplitError("'caught' is not true or false")
        states = ["".join(map(str, s)) for s in get(cell).function().states()]
        for c in CORNERS:
            for side in ("with", "without"):
                x = r["runs"][c][side]
                for t in AUDIT_RAMPS:
                    float(x["e_item_fj"][f"{t:g}"]), int(x["floating"][f"{t:g}"])
                    if sorted(x["node_levels"][f"{t:g}"]) != sorted(states):
                        raise LasplitError(f"{c} {side}: node levels at {t:g} ns for states "
                                           f"{sorted(x['node_levels'][f'{t:g}'])}, not {sorted(states)}")
                    [float(v) for v in x["node_levels"][f"{t:g}"].values()]
                float(x["largest"]["S"]), float(x["largest"]["Q"]), int(x["reported"])
        return r


def device_section(f: dict, dev: str, r: dict) -> list[str]:
    """What a device buys and costs, from its committed report: energy, the rules' largest
    events, floating nodes and the level of the node it holds, with and without it."""
    runs = r["runs"]
    oc = CORNERS[0]
    lines = ["", f"## What {dev} buys", "",
             f"{dev}: {r['purpose']}. Measured by {r['run']} (the report "
             f"reports/{f['cell']}_without_{dev}.json): the cell as built and the cell without it,",
             f"cut from a copy of the extracted netlist by the deliberate test bug {r['patch']};",
             "same bench, at the audit ramps; energy per item, the largest rule S and Q candidates",
             "(aJ; a squelch is reported above the spec's limits) and the inner nodes of F that no",
             "conducting FET joins at the end of F's flat top (floating, read boundaries):", "",
             "| corner | ramp (ns) | E/item with (fJ) | without (fJ) | S with / without (aJ) | "
             "Q with / without (aJ) | reported with / without | floating with / without |",
             "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        g, b = runs[c]["with"], runs[c]["without"]
        for t in AUDIT_RAMPS:
            k = f"{t:g}"
            lines.append(f"| {c} | {k} | {g['e_item_fj'][k]:.4g} | {b['e_item_fj'][k]:.4g} | "
                         f"{g['largest']['S']:.4g} / {b['largest']['S']:.4g} | "
                         f"{g['largest']['Q']:.4g} / {b['largest']['Q']:.4g} | "
                         f"{g['reported']} / {b['reported']} | {g['floating'][k]} / {b['floating'][k]} |")
    lines += ["", "(S and Q are the largest over both ramps.)", "",
              f"The node it holds ({r['net']}, {r['node']} in the extracted netlist) at the end of F's flat top, "
              f"{oc}, each input state ({', '.join(f['inputs'])}):", "",
              "| state | ramp (ns) | with (V) | without (V) |", "|---|---|---|---|"]
    g, b = runs[oc]["with"]["node_levels"], runs[oc]["without"]["node_levels"]
    for t in AUDIT_RAMPS:
        k = f"{t:g}"
        for state in sorted(g[k]):
            lines.append(f"| {state} | {k} | {g[k][state]:.3f} | {b[k][state]:.3f} |")
    cost = [runs[c]["with"]["e_item_fj"][f"{t:g}"] / runs[c]["without"]["e_item_fj"][f"{t:g}"] - 1
            for c in CORNERS for t in AUDIT_RAMPS]
    floats = sum(runs[c]["without"]["floating"][f"{t:g}"] for c in CORNERS for t in AUDIT_RAMPS)
    lines += ["", (f"Without {dev} the audit reports a squelch." if r["caught"] else
                   f"Without {dev} the audit reports no squelch at any corner: rules S and Q do not "
                   "separate it (UNMET.md holds the figure)."),
              f"What it buys: {r['net']} driven at every split ({floats} floating read boundaries "
              f"without it). What it costs: {100 * min(cost):.0f} to {100 * max(cost):.0f} % more "
              "energy per item over the corners and ramps above."]
    return lines


def goal_note(rows: dict) -> str:
    """The library's ratio goal (spec [energy] ratio_goal) against the measured ratios."""
    e = spec()["energy"]
    parts = [f"{g:g}x at {t:g} ns ({rows[t]['ratio']:.4g}x: {'met' if rows[t]['ratio'] >= g else 'NOT MET'})"
             for t, g in zip(e["ratio_goal_ramps_ns"], e["ratio_goal"])]
    return "Goal against the kit cell (spec [energy] ratio_goal): " + ", ".join(parts) + "."


def level_note(rows: dict) -> str:
    """Whether Y read right (spec [levels], end of each flat top) at every ramp of the
    energy table: a ramp where it did not is named, its figures are not a working cell's."""
    bad = [(t, r["n_level_errors"]) for t, r in rows.items() if not r["levels_ok"]]
    if not bad:
        return "Y reads right (spec [levels], at the end of each flat top) at every ramp above."
    return ("Y misses its levels (spec [levels], at the end of each flat top) at "
            + ", ".join(f"{t:g} ns ({n} read boundaries)" for t, n in bad)
            + ": the figures there are not those of a working cell.")


# Reading a page back -------------------------------------------------------------------

NUM = r"(-?[\d.]+(?:e[-+]?\d+)?)"


def _section(text: str, title: str) -> str:
    """The body of the section whose heading starts with `title` ('' if none)."""
    m = re.search(rf"^## {re.escape(title)}.*?(?=^## |\Z)", text, re.M | re.S)
    return m.group(0) if m else ""


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _table(body: str) -> list[list[str]]:
    """The rows of the first table of a section, header first, separator left out."""
    rows = [_cells(l) for l in body.splitlines() if l.startswith("|")]
    return [r for r in rows if not all(re.fullmatch(r"-+", c) for c in r)]


def parse(text: str) -> dict:
    """The figures of a datasheet page, read back: area, energies by ramp, fit, delays, pin
    capacitances, leakage by state, setup and hold, the function table."""
    out: dict = {"energy": {}, "delays": {}, "pins": {}, "leakage": {}, "constraints": {},
                 "function": []}
    area = _section(text, "Area")
    m = re.search(rf"^\| \S+ \| [\d.]+ x [\d.]+ \| {NUM} \|$", area, re.M)
    out["area_um2"] = float(m.group(1)) if m else None
    for t, e, k, _ in re.findall(rf"^\| {NUM} \| {NUM} \| {NUM} \| {NUM} \|$",
                                 _section(text, "Energy per cycle"), re.M):
        out["energy"][float(t)] = {"e_item_fj": float(e), "inv_e_item_fj": float(k)}
    if "Y reads right (spec [levels], at the end of each flat top) at every ramp above." in text:
        out["levels_missed"] = []
    elif m := re.search(r"^Y misses its levels .*? at (.*): the figures", text, re.M):
        out["levels_missed"] = [float(x) for x in re.findall(rf"{NUM} ns \(\d+ read boundaries\)", m.group(1))]
    else:
        out["levels_missed"] = None
    m = re.search(rf"n = {NUM} \(target", text)
    out["n"] = float(m.group(1)) if m else None
    for c, t, *vals in re.findall(rf"^\| (\w+) \| {NUM} \| {NUM} \| {NUM} \| {NUM} \| {NUM} \|$",
                                  _section(text, "PHI split -> Y"), re.M):
        out["delays"].setdefault(c, {})[float(t)] = dict(zip(
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), map(float, vals)))
    pins = _table(_section(text, "Pins"))
    if pins:
        head = pins[0]
        corners = [re.match(r"C (\w+) ", h).group(1) for h in head if h.startswith("C ")]
        first = head.index(f"C {corners[0]} rise / fall (fF)") if corners else 0
        for r in pins[1:]:
            caps = {}
            for c, cell in zip(corners, r[first:first + len(corners)]):
                if m := re.fullmatch(rf"{NUM} / {NUM}", cell):
                    caps[c] = {"rise": float(m.group(1)), "fall": float(m.group(2))}
            out["pins"][r[0]] = {"role": r[1].split()[0], "layer": r[3], "place": r[4], "cap": caps}
    leak = _table(_section(text, "Leakage"))
    if leak:
        corners = [h.split()[0] for h in leak[0][3:]]
        for r in leak[1:]:
            out["leakage"][r[0].strip("`")] = {c: float(v) for c, v in zip(corners, r[3:]) if v != "-"}
    for body in re.findall(r"^\| kind \|.*?(?=^$)", _section(text, "Setup and hold"), re.M | re.S):
        rows = _table(body)
        idx2 = [float(re.match(rf"PHI {NUM} ns", h).group(1)) for h in rows[0][5:]]
        for kind, c, who, edge, t, *vals in rows[1:]:
            pin = who.split()[0]
            e = out["constraints"].setdefault((kind, c, pin), {"index_2": idx2})
            e.setdefault(edge, {})[float(t)] = [float(v) for v in vals]
    fn = _table(_section(text, "Function"))
    if fn:
        head = fn[0]
        for r in fn[1:]:
            out["function"].append(dict(zip(head, r)))
    return out


def pictures_of(cell: str, f: dict) -> dict[str, str]:
    """name -> SVG text of the page's pictures."""
    return {"layout": pictures.layout_svg(cell),
            "timing": pictures.timing_svg(cell),
            "energy": pictures.energy_svg(cell, f["kit"], f["energy"], f["fit"], "tt",
                                          W["reference_load_ff"])}


def _write_together(files: dict[Path, str]) -> None:
    """Every file whole or none: each written to a temporary file beside it first, then all
    renamed; a failure before the renames leaves every old file as it was."""
    tmps: list[tuple[str, Path]] = []
    umask = os.umask(0)
    os.umask(umask)
    try:
        for path, text in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
            tmps.append((tmp, path))
            with os.fdopen(fd, "w", newline="\n") as fh:
                fh.write(text)
            os.chmod(tmp, 0o666 & ~umask)
        for tmp, path in tmps:
            os.replace(tmp, path)
    except BaseException:
        for tmp, _ in tmps:
            Path(tmp).unlink(missing_ok=True)
        raise


def write(cell: str, waves: Path, lib_dir: Path, out: Path, reports: Path | None = None) -> Path:
    """out/CELL.md and its pictures out/CELL_{layout,timing,energy}.svg, together (the
    device reports from REPORTS unless `reports` is given)."""
    f = figures(cell, Path(waves), Path(lib_dir), reports)
    text = page(f)
    pics = pictures_of(cell, f)
    out = Path(out)
    files = {out / f"{cell}_{name}.svg": pics[name] for name in PICTURES}
    files[out / f"{cell}.md"] = text
    _write_together(files)
    return out / f"{cell}.md"
