"""Independent bench for the conventional reference: the kit inv_1 on a load, by itself.

Its own deck (not lasplit.sim.bench): the extracted kit inverter, a square input
of 0/vdd with short edges toggling once per period, a load capacitor, every source
integrated from the raw file. Energy per data item = one period (two transitions,
back to the same state) over two.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit import tech
from lasplit.sim import ngspice, raw
from lasplit.signoff.extract import kit_cell_netlist
from lasplit.spec import corner


def inv_energy_per_item(corner_name: str, load_ff: float, period_ns: float, edge_ns: float,
                        build_dir: Path, folder: Path) -> float:
    """fJ per transition of the kit inv_1 driving load_ff, measured on the third period."""
    vdd = corner(corner_name)["vdd_v"]
    net = kit_cell_netlist(tech.KIT_INV, build_dir)
    half = period_ns / 2
    deck = ngspice.header(corner_name, [net]) + f"""
Xinv in 0 0 vdd vdd out {tech.KIT_INV}
Cload out 0 {load_ff}f
Vdd vdd 0 {vdd}
Vin in 0 PULSE(0 {vdd} {half}n {edge_ns}n {edge_ns}n {half - edge_ns}n {period_ns}n)
.control
tran {edge_ns / 20}n {4 * period_ns}n
set filetype=binary
write inv.raw v(in) v(vdd) i(vin) i(vdd)
quit
.endc
.end
"""
    ngspice.run(deck, folder, "inv")
    d = raw.read(Path(folder) / "inv.raw")
    t = d["time"]
    p = -(d["v(vdd)"] * d["i(vdd)"] + d["v(in)"] * d["i(vin)"])
    a, b = 2 * period_ns * 1e-9, 3 * period_ns * 1e-9
    keep = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[keep], [b]))
    pp = np.concatenate(([np.interp(a, t, p)], p[keep], [np.interp(b, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2) / 2 * 1e15
