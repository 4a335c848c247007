"""The roles of a cell's ports: one table, below the layout and the cells that read it.

  input     a data input (A, B, ...), an SCRL level: neutral vdd/2 at rest
  output    the output Y, driven through the pass gate
  rail_hi   PHI, the power-clock of the pull-up network (splits to vdd)
  rail_lo   PHI_B, the power-clock of the pull-down network (splits to 0)
  pass      P, the pass gate's nfet gate (on while high)
  pass_b    P_B, the pass gate's pfet gate
  power, ground   VPWR, VGND: the met1 rails (well bias only, through the kit taps)
  nwell, pwell    VPB, VNB: the bodies
"""
ROLES = ("input", "output", "rail_hi", "rail_lo", "pass", "pass_b",
         "power", "ground", "nwell", "pwell")
SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")
CONTROL_ROLES = ("rail_hi", "rail_lo", "pass", "pass_b")     # met2 tracks of their own
