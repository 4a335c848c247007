"""scrl_tgl_1: the SCRL bidirectional latch (Lecture notes on SCRL, MIT reversible-computing
course, the bidirectional latch; S. G. Younis, Asymptotically Zero Energy Computing Using
Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.3).

A forward transmission gate (nfet gate F, pfet gate F_B) from AF onto the held node Y
and a reverse one (R, R_B) from AR. Its cycle is lasplit.sim.latch's: F on while AF and
Y rest, AF to its level and Y with it, F off, AF back while Y holds; later AR to Y's
level, R on, AR back to vdd/2 taking Y with it, R off.

Pin names AF, AR, F, F_B, R, R_B and Y: each data pin and gate by its direction (forward,
reverse), not the kit's latch names. Those (D, GATE, Q of sky130_fd_sc_hd__dlxtp_1) name
one data input and one enable; this cell has two of each, of equal standing, and its
held node is an SCRL level that the next gate reads as it reads a gate's Y.
"""
from __future__ import annotations

from lasplit.cells.cell import Cell
from lasplit.layout.stick import Sticks

CELL = Cell(
    name="scrl_tgl_1",
    summary="SCRL bidirectional latch: forward (F) and reverse (R) transmission gates onto Y",
    family="scrl_latch",
    roles={"AF": "fwd_data", "AR": "rev_data", "F": "fwd_gate", "F_B": "fwd_gate_b", "R": "rev_gate",
           "R_B": "rev_gate_b", "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power",
           "Y": "output"},
    functions={"Y": "IQ"},
    kit="sky130_fd_sc_hd__dlxtp_1",
    # The two transmission gates share Y's diffusion: AF, Y and AR strapped on li1 (their
    # pins). Each gate column is split (F under F_B, R under R_B), its two contacts past
    # the rows on its own side, reached by poly runs at mid and upper (F's and R's runs
    # at mid, F_B's and R_B's at upper): two split gate columns cannot both run to one
    # side. Each contact stacked onto its met2 track, the forward gate's on tracks 0 and
    # 1, the reverse gate's on 3 and 4 (track 2, over Y, free). Five sites: the contacts
    # outside the three diffusion columns, not the four tracks, set the width.
    layout=Sticks(
        p=("AF", "F_B", "Y", "R_B", "AR"),
        n=("AF", "F", "Y", "R", "AR"),
        gates={"F": "left mid", "F_B": "left upper", "R": "right mid", "R_B": "right upper"},
        pins={"F": 0, "F_B": 1, "R_B": 3, "R": 4},
    ),
)
