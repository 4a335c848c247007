"""What a device of a cell buys: the cell run as it is, and run again from a copy of its
extracted netlist that a deliberate test bug (a patch under tests/patches/netlist) has
cut the device from. The product keeps no switch that removes a device.

DEVICES names each such study: the cell, the device (its instance name in the hand
schematic), what it is for, and the patch. cut_copy() applies the patch to a copy of the
extracted netlist and holds the copy to be the netlist less exactly the FET that stands
for the device (lasplit.netlist.like) and nothing else. Both are run on the bench at the
spec's audit ramps at every Liberty corner (simcases.audits: waves CELL_C_audit and
CELL_C_audit_without_DEVICE), audited (rules S, Q, H, from the second cycle on: the
first starts from the operating point at rest), their inner nodes read for floating
while split (rules.floating), and the node the device holds read at the end of F's flat
top in every input state. study() gathers the figures; report() writes them in the form
of the committed report (reports/CELL_without_DEVICE.json) the datasheet reads.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import patches
from lasplit.cells import get
from lasplit.netlist import like, read_subckt
from lasplit.sim import bench, raw, rules, sequence
from lasplit.spec import spec

CORNERS = list(spec()["signoff"]["liberty_corners"])     # tt, ss, ff
RAMPS_NS = [float(r) for r in spec()["rules"]["audit_ramps_ns"]]
TAG = "audit"
FIRST_CYCLE = 1      # the audit from the second cycle on (rules.audit: the first starts at rest)


@dataclass(frozen=True)
class Device:
    cell: str
    device: str          # its instance name in the hand schematic
    purpose: str         # what it is for, in words (the datasheet's)
    patch: str           # under tests/patches: the deliberate test bug that cuts it

    @property
    def report_name(self) -> str:
        return f"{self.cell}_without_{self.device}.json"


DEVICES = [
    Device("scrl_nand2_1", "XMPH",
           "the hold pfet: S follows YB while B = 0, where the top nfet cannot pass YB's high level",
           "netlist/scrl_nand2_1_without_XMPH.patch"),
]


def of(cell: str) -> list[Device]:
    return [d for d in DEVICES if d.cell == cell]


def find(cell: str, device: str) -> Device:
    (d,) = [d for d in DEVICES if (d.cell, d.device) == (cell, device)]
    return d


def stem(cell: str, corner: str, device: str | None = None) -> str:
    """The waves' stem of an audit run: with the device (None) or without it."""
    return bench.stem_of(cell, corner, TAG) + (f"_without_{device}" if device else "")


def cut_copy(dev: Device, netlist: Path, out: Path) -> Path:
    """The patch applied to a copy of `netlist` (the cell's extraction), written to `out`;
    the copy must hold every FET of the netlist but the one that stands for the device,
    and every other line as it was."""
    copy = patches.apply(patches.path(dev.patch), netlist, out)
    mod = get(dev.cell)
    whole, cut = read_subckt(netlist, mod.name), read_subckt(copy, mod.name)
    gone = like(whole, read_subckt(mod.schematic, mod.name), dev.device, set(mod.ports))["name"]
    assert sorted(f["name"] for f in cut.fets) == sorted(f["name"] for f in whole.fets if f["name"] != gone), \
        f"{dev.patch}: the copy does not hold the netlist's FETs less {gone} ({dev.device})"
    left, drop = [], False
    for ln in Path(netlist).read_text().splitlines():
        drop = (drop and ln.startswith("+")) or (ln.split() or [""])[0] == gone
        if not drop:
            left.append(ln)
    assert Path(copy).read_text().splitlines() == left, \
        f"{dev.patch}: the copy is not the netlist less the line of {gone} ({dev.device})"
    return copy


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
    assert len(nets) == 1, f"{netlist}: {device} holds {sorted(nets) or 'no'} inner net(s); one wanted"
    return nets.pop()


def study(dev: Device, waves: Path) -> dict:
    """The figures of the device at every corner and audit ramp, with and without it."""
    mod = get(dev.cell)
    out: dict = {"cell": dev.cell, "device": dev.device, "purpose": dev.purpose, "runs": {},
                 "net": held_node(dev.cell, dev.device, mod.schematic)}     # its name in the schematic
    node = None
    for c in CORNERS:
        for w in (True, False):                           # with the device first
            path = Path(waves) / f"{stem(dev.cell, c, None if w else dev.device)}.raw"
            side = json.loads(path.with_suffix(".json").read_text())
            res = side["results"]
            assert [r["ramp_ns"] for r in res["ramps"]] == RAMPS_NS, path
            rep = rules.audit(path, FIRST_CYCLE)
            if w:        # named in the netlist with the device; the copy without it keeps the names
                node = held_node(dev.cell, dev.device, Path(res["netlist"]))
            levels: dict = {}
            plots = raw.read_plots(path)
            for k, meta in enumerate(side["plots"]):
                T, cycles = float(meta["tick_s"]), int(meta["cycles"])
                items = [tuple(b) for b in res["bits"]]
                v = plots[k][f"v(xf.{node.lower()})"]
                for cyc in range(cycles - len(sequence.data(mod)), cycles):   # the last period
                    tq = (cyc * sequence.TICKS + sequence.SPLIT["PHI"][1]) * T
                    levels.setdefault(meta["ramp_ns"], {})[items[cyc]] = float(
                        np.interp(tq, plots[k]["time"], v))
            out["runs"][(c, w)] = {
                "e_item_fj": {r["ramp_ns"]: r["e_item_fj"] for r in res["ramps"]},
                "levels_ok": all(r["levels_ok"] for r in res["ramps"]),
                "largest": {rule: (None if rep.largest(rule) is None else rep.largest(rule).value)
                            for rule in rules.RULES},
                "limits": rep.limits,
                "reported": [e.line() for e in rep.events],
                "squelch": any(e.rule == "Q" or e.kind == "squelch" for e in rep.events),
                "floating": rules.floating(path), "node": node, "node_levels": levels}
    out["caught"] = any(out["runs"][(c, False)]["squelch"] for c in CORNERS)
    return out


def worst(study_: dict, rule: str, with_device: bool) -> dict[str, float]:
    """corner -> the largest candidate of a rule (aJ for S and Q) over the audit ramps."""
    return {c: study_["runs"][(c, with_device)]["largest"][rule] for c in CORNERS}


def report(dev: Device, st: dict, run: str) -> dict:
    """The study in the form of the committed report (reports/CELL_without_DEVICE.json)
    that lasplit.views.datasheet reads: `run` names the test run that measured it."""
    def side(r: dict) -> dict:
        return {"e_item_fj": {f"{t:g}": r["e_item_fj"][t] for t in RAMPS_NS},
                "largest": {k: r["largest"][k] for k in ("S", "Q")},
                "reported": len(r["reported"]),
                "floating": {f"{t:g}": sum(1 for x in r["floating"] if x["ramp_ns"] == t) for t in RAMPS_NS},
                "node_levels": {f"{t:g}": {"".join(map(str, s)): v for s, v in sorted(r["node_levels"][t].items())}
                                for t in RAMPS_NS}}
    return {"cell": dev.cell, "device": dev.device, "purpose": dev.purpose, "run": run,
            "patch": f"tests/patches/{dev.patch}", "net": st["net"],
            "node": st["runs"][(CORNERS[0], True)]["node"], "caught": st["caught"],
            "corners": CORNERS, "ramps_ns": RAMPS_NS,
            "runs": {c: {"with": side(st["runs"][(c, True)]), "without": side(st["runs"][(c, False)])}
                     for c in CORNERS}}
