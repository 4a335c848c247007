# Template-contract cases for lasplit.layout.conform on the built scrl_inv_1 (nm).
# problem: a text the problem list must hold; "" = the copy must keep the contract.

[[case]]
name = "pfet_gate_at_0.360"       # gate A (and its pad) moved left: 0.360 from the edge
ops = [["move", "poly", 125, 200, 545, 2510, -35, 0]]
problem = ""

[[case]]
name = "pfet_gate_at_0.355"
ops = [["move", "poly", 125, 200, 545, 2510, -40, 0]]
problem = "nm from the cell edge"

[[case]]
name = "met2_pin_off_track"       # PHI pin shape 5 nm right of its track
ops = [["move", "met2_pin", 100, 380, 360, 2340, 5, 0]]
problem = "not on a met2 track"

[[case]]
name = "rail_mcon_off_track"
ops = [["move", "mcon", 145, -85, 315, 85, 5, 0]]
problem = "rail mcons"

[[case]]
name = "nwell_overhang_short"
ops = [["move", "nwell", -190, 1305, 2030, 2910, 5, 0]]
problem = "nwell must be"

[[case]]
name = "pin_without_drawn_metal"  # A's li1 pin shape grown 5 nm past its drawn li1
ops = [["add", "li1_pin", 175, 1735, 345, 1740]]
problem = "has no drawn"

[[case]]
name = "hvtp_added"
ops = [["add", "hvtp", 0, 1250, 1840, 2720]]
problem = "no hvtp"

[[case]]
name = "tap_added"
ops = [["add", "tap", 1300, 2000, 1470, 2340]]
problem = "no tap"

[[case]]
name = "extra_nfet_gate"          # a poly line across the nfet strip by the Y contacts
ops = [["add", "poly", 1040, 200, 1190, 820]]
problem = "gates: 3 n, 2 p; the schematic has 2 n, 2 p"
