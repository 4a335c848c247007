"""Independent bench for the conventional reference: a cell's kit counterpart on a load,
by itself.

Its own deck (not lasplit.sim.bench): the extracted kit cell, its inputs driven with the
cell's data (lasplit.sim.sequence.data: the output alternating item by item) at 0/vdd
with short edges, one item a period, a load capacitor, every source integrated from the
raw file. Energy per data item = one whole data period over its items, measured on the
third and last repetition of the data (the first two settle it).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.cells import get
from lasplit.sim import ngspice, raw, sequence
from lasplit.signoff.extract import kit_cell_netlist, kit_ports
from lasplit.spec import corner


def kit_energy_per_item(cell: str, corner_name: str, load_ff: float, item_ns: float,
                        edge_ns: float, build_dir: Path, folder: Path) -> float:
    """fJ per data item of the kit counterpart of `cell` driving load_ff."""
    mod = get(cell)
    vdd = corner(corner_name)["vdd_v"]
    net = kit_cell_netlist(mod.kit, build_dir)
    period = sequence.data(mod)
    reps = 3
    items = period * reps
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "Y": "out",
             **{p: f"in_{p.lower()}" for p in mod.inputs}}
    lines = [ngspice.header(corner_name, [net]).rstrip(),
             f"Xk {' '.join(nodes[p] for p in kit_ports(mod.kit))} {mod.kit}",
             f"Cload out 0 {load_ff}f", f"Vdd vdd 0 {vdd}"]
    for k, pin in enumerate(mod.inputs):
        prev = items[-1][k] * vdd
        pts = [(0.0, prev)]
        for j, it in enumerate(items):
            t = (j + 0.5) * item_ns
            pts += [(t - edge_ns / 2, prev), (t + edge_ns / 2, it[k] * vdd)]
            prev = it[k] * vdd
        pts.append((len(items) * item_ns, prev))
        body = " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)
        lines.append(f"V{pin} {nodes[pin]} 0 PWL({body})")
    vecs = " ".join(["v(vdd)", "i(vdd)"] + [f"v({nodes[p]}) i(v{p.lower()})" for p in mod.inputs])
    lines += [".control", f"tran {edge_ns / 20}n {len(items) * item_ns}n", "set filetype=binary",
              f"write kit.raw {vecs}", "quit", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "kit")
    d = raw.read(Path(folder) / "kit.raw")
    t = d["time"]
    p = -(d["v(vdd)"] * d["i(vdd)"]
          + sum(d[f"v({nodes[q]})"] * d[f"i(v{q.lower()})"] for q in mod.inputs))
    a, b = 2 * len(period) * item_ns * 1e-9, 3 * len(period) * item_ns * 1e-9
    keep = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[keep], [b]))
    pp = np.concatenate(([np.interp(a, t, p)], p[keep], [np.interp(b, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2) / len(period) * 1e15
