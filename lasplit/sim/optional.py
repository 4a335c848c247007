"""What an optional device of a cell buys (Cell.optional, e.g. the NAND's hold pfet).

The cell is run twice on the bench at the spec's audit ramps, at every corner of
CORNERS, with the device and without it (`lasplit sim CELL --corner tt,ss,ff --ramps
20n,200n --tag audit [--without DEVICE]`, waves CELL_C_audit[_without_DEVICE]); both
are audited (rules S, Q, H, from the second cycle on: the first starts from the
operating point at rest), their inner nodes read for floating while split
(rules.floating), and the node the device holds read at the end of F's flat top in
every input state. study() gathers the figures; the datasheet and the tests read them.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.netlist import like, read_subckt
from lasplit.sim import bench, raw, rules, sequence
from lasplit.spec import spec

CORNERS = list(spec()["signoff"]["liberty_corners"])     # tt, ss, ff
RAMPS_NS = [float(r) for r in spec()["rules"]["audit_ramps_ns"]]
TAG = "audit"
FIRST_CYCLE = 1      # the audit from the second cycle on (rules.audit: the first starts at rest)


def stems(cell: str, device: str) -> dict[tuple[str, bool], str]:
    """(corner, with the device) -> the waves' stem."""
    return {(c, w): bench.stem_of(cell, c, None if w else device, TAG)
            for c in CORNERS for w in (True, False)}


def held_node(cell: str, device: str, netlist: Path) -> str:
    """The net the device holds: its channel net that is no port and that no FET gated by
    the pass gate touches (the NAND's series node S), as named in `netlist`."""
    mod = get(cell)
    sub = read_subckt(netlist, mod.name)
    ports = set(mod.ports)
    dev = like(sub, read_subckt(mod.schematic, mod.name), device, ports)
    passed = {sub.net(f[k]) for f in sub.fets
              if sub.net(f["g"]) in (mod.port("pass"), mod.port("pass_b")) for k in "ds"}
    nets = {sub.net(dev[k]) for k in "ds"} - ports - passed
    if len(nets) != 1:
        raise LasplitError(f"{netlist}: {device} holds {sorted(nets) or 'no'} inner net(s); one wanted")
    return nets.pop()


def study(cell: str, device: str, waves: Path) -> dict:
    """The figures of the device at every corner and audit ramp, with and without it."""
    mod = get(cell)
    if device not in mod.optional:
        raise LasplitError(f"{cell} has no optional device '{device}'")
    out: dict = {"cell": cell, "device": device, "purpose": mod.optional[device], "runs": {},
                 "net": held_node(cell, device, mod.schematic)}     # its name in the schematic
    node = None
    for (c, w), stem in stems(cell, device).items():      # with the device first
        path = Path(waves) / f"{stem}.raw"
        side_path = path.with_suffix(".json")
        if not path.is_file() or not side_path.is_file():
            cmd = (f"lasplit sim {cell} --corner {','.join(CORNERS)} --ramps "
                   f"{','.join(f'{r:g}n' for r in RAMPS_NS)} --tag {TAG}"
                   + ("" if w else f" --without {device}") + f" --out {waves}")
            raise LasplitError(f"{path} missing: run `{cmd}` (make sim does)")
        side = json.loads(side_path.read_text())
        res = side["results"]
        if [r["ramp_ns"] for r in res["ramps"]] != RAMPS_NS:
            raise LasplitError(f"{side_path}: ramps {[r['ramp_ns'] for r in res['ramps']]} ns, "
                               f"not the audit's {RAMPS_NS}")
        rep = rules.audit(path, FIRST_CYCLE)
        if w:        # named in the netlist with the device; the copy without it keeps the names
            node = held_node(cell, device, Path(res["netlist"]))
        levels = {}
        plots = raw.read_plots(path)
        for k, meta in enumerate(side["plots"]):
            T, cycles = float(meta["tick_s"]), int(meta["cycles"])
            items = [tuple(b) for b in res["bits"]]
            v = plots[k][f"v(xf.{node.lower()})"]
            for cyc in range(cycles - len(sequence.data(mod)), cycles):   # the last period
                tq = (cyc * sequence.TICKS + sequence.SPLIT["PHI"][1]) * T
                levels.setdefault(meta["ramp_ns"], {})[items[cyc]] = float(
                    np.interp(tq, plots[k]["time"], v))
        run = {"e_item_fj": {r["ramp_ns"]: r["e_item_fj"] for r in res["ramps"]},
               "levels_ok": all(r["levels_ok"] for r in res["ramps"]),
               "largest": {rule: (None if rep.largest(rule) is None else rep.largest(rule).value)
                           for rule in rules.RULES},
               "limits": rep.limits,
               "reported": [e.line() for e in rep.events],
               "squelch": any(e.rule == "Q" or e.kind == "squelch" for e in rep.events),
               "floating": rules.floating(path), "node": node, "node_levels": levels}
        out["runs"][(c, w)] = run
    out["caught"] = any(out["runs"][(c, False)]["squelch"] for c in CORNERS)
    return out


def worst(study_: dict, rule: str, with_device: bool) -> dict[str, float]:
    """corner -> the largest candidate of a rule (aJ for S and Q) over the audit ramps."""
    return {c: study_["runs"][(c, with_device)]["largest"][rule] for c in CORNERS}
