# Gate 1 cases: a spacing cut exactly at a rule that both Magic and the KLayout
# deck check, and the same cut one grid step (5 nm) below it. Applied to the
# built scrl_inv_1, checked between kit tap cells. Coordinates in nm.
# magic: text in Magic's "why"; klayout: the deck's category. Empty: clean.

[[case]]
name = "li1_spacing_at_rule"      # P poly-contact li1 grown up to 0.170 from the P_B li1
ops = [["add", "li1", 1355, 1285, 1685, 1345]]
magic = ""
klayout = ""

[[case]]
name = "li1_spacing_below_rule"   # 0.165: li.3
ops = [["add", "li1", 1355, 1285, 1685, 1350]]
magic = "(li.3)"
klayout = "li.3"

[[case]]
name = "met1_spacing_at_rule"     # P met1 grown up to 0.140 from the P_B met1
ops = [["add", "met1", 1375, 1320, 1665, 1370]]
magic = ""
klayout = ""

[[case]]
name = "met1_spacing_below_rule"  # 0.135: met1.2 (m1.2 in the deck)
ops = [["add", "met1", 1375, 1320, 1665, 1375]]
magic = "(met1.2)"
klayout = "m1.2"
