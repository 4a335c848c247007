"""The roles of a cell's ports: one table, below the layout and the cells that read it.

A role says what a port is, whatever the cell: what kind of pin it is (a signal on li1,
a control on a met2 track of its own, a supply), where the stick layout pins it, its
LEF direction and use, whether its LEF pin gets antenna figures, and what it is in a
word (the datasheet). A cell's family (lasplit.cells.family) says which roles its cells
take and how many ports of each.

  input       a data input (A, B, ...) of an SCRL gate, an SCRL level: vdd/2 at rest
  output      Y: a gate's output through its pass gate; the latch's held node
  rail_hi     PHI, the power-clock of the pull-up network (splits to vdd)
  rail_lo     PHI_B, the power-clock of the pull-down network (splits to 0)
  pass        P, the pass gate's nfet gate (on while high)
  pass_b      P_B, the pass gate's pfet gate
  fwd_data    AF, the latch's forward data: joined to Y while F is on
  rev_data    AR, the latch's reverse data: joined to Y while R is on
  fwd_gate    F, the forward transmission gate's nfet gate (on while high)
  fwd_gate_b  F_B, its pfet gate
  rev_gate    R, the reverse transmission gate's nfet gate (on while high)
  rev_gate_b  R_B, its pfet gate
  power, ground   VPWR, VGND: the met1 rails (well bias only, through the kit taps)
  nwell, pwell    VPB, VNB: the bodies
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Role:
    kind: str        # "signal" (an li1 pin), "control" (a met2 track of its own), "supply"
    pin: str         # where the stick layout pins it: "gate" (li1 on its gate contact),
                     # "strap" (li1 on its diffusion strap), "met2", "rail"
    direction: str   # LEF DIRECTION
    use: str         # LEF USE
    abut: bool       # LEF SHAPE ABUTMENT (the met1 rails)
    words: str       # what a port of the role is, in a word (datasheet)

    @property
    def antenna(self) -> bool:
        """Whether its LEF pin carries antenna figures (every pin that is no supply)."""
        return self.kind != "supply"


ROLE = {
    "input": Role("signal", "gate", "INPUT", "SIGNAL", False, "an SCRL level, vdd/2 at rest"),
    "output": Role("signal", "strap", "OUTPUT", "SIGNAL", False,
                   "through the pass gate, vdd/2 at rest, released while it is off"),
    "rail_hi": Role("control", "met2", "INPUT", "CLOCK", False,
                    "the pull-up's power-clock, vdd/2 at rest, splits to vdd"),
    "rail_lo": Role("control", "met2", "INPUT", "CLOCK", False,
                    "the pull-down's power-clock, vdd/2 at rest, splits to 0"),
    "pass": Role("control", "met2", "INPUT", "SIGNAL", False, "the pass gate's nfet gate, on while high"),
    "pass_b": Role("control", "met2", "INPUT", "SIGNAL", False, "the pass gate's pfet gate, on while low"),
    "fwd_data": Role("signal", "strap", "INPUT", "SIGNAL", False,
                     "an SCRL level, vdd/2 at rest: passed to Y while F is on"),
    "rev_data": Role("signal", "strap", "INPUT", "SIGNAL", False,
                     "an SCRL level, vdd/2 at rest: takes Y over and back to vdd/2 while R is on"),
    "fwd_gate": Role("control", "met2", "INPUT", "CLOCK", False,
                     "the forward transmission gate's nfet gate, on while high"),
    "fwd_gate_b": Role("control", "met2", "INPUT", "CLOCK", False,
                       "the forward transmission gate's pfet gate, on while low"),
    "rev_gate": Role("control", "met2", "INPUT", "CLOCK", False,
                     "the reverse transmission gate's nfet gate, on while high"),
    "rev_gate_b": Role("control", "met2", "INPUT", "CLOCK", False,
                       "the reverse transmission gate's pfet gate, on while low"),
    "power": Role("supply", "rail", "INOUT", "POWER", True, "well bias only"),
    "ground": Role("supply", "rail", "INOUT", "GROUND", True, "well bias only"),
    "nwell": Role("supply", "rail", "INOUT", "POWER", False, "the pfets' body"),
    "pwell": Role("supply", "rail", "INOUT", "GROUND", False, "the nfets' body"),
}
ROLES = tuple(ROLE)
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")
CONTROL_ROLES = tuple(r for r in ROLES if ROLE[r].kind == "control")      # met2 tracks of their own
SIGNAL_ROLES = tuple(r for r in ROLES if ROLE[r].kind == "signal")        # li1 pins
assert SUPPLY_ROLES == tuple(r for r in ROLES if ROLE[r].kind == "supply")
