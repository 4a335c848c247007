"""scrl_tgl_1: the SCRL bidirectional latch (Lecture notes on SCRL, MIT reversible-computing
course, the bidirectional latch; S. G. Younis, Asymptotically Zero Energy Computing Using
Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.3).

A forward transmission gate (nfet gate F, pfet gate F_B) from AF onto the held node Y
and a reverse one (R, R_B) from AR. Its cycle is lasplit.sim.latch's: F on while AF and
Y rest, AF to its level and Y with it, F off, AF back while Y holds; later AR to Y's
level, R on, AR back to vdd/2 taking Y with it, R off.

Pin names: the issue's AF, AR, F, F_B, R, R_B and Y. The kit's latch names (D, GATE, Q
of sky130_fd_sc_hd__dlxtp_1) name one data input and one enable; this cell has two of
each, of equal standing, and its held node is an SCRL level that the next gate reads as
it reads a gate's Y.
"""
from __future__ import annotations

from lasplit.cells.cell import Cell

CELL = Cell(
    name="scrl_tgl_1",
    summary="SCRL bidirectional latch: forward (F) and reverse (R) transmission gates onto Y",
    family="scrl_latch",
    roles={"AF": "fwd_data", "AR": "rev_data", "F": "fwd_gate", "F_B": "fwd_gate_b", "R": "rev_gate",
           "R_B": "rev_gate_b", "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power",
           "Y": "output"},
    functions={"Y": "IQ"},
    kit="sky130_fd_sc_hd__dlxtp_1",
)
