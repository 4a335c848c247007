# Gate 1 cases: a spacing cut exactly at a rule that both Magic and the KLayout deck
# check, and the same cut one grid step (5 nm) below it. Applied to every registered
# cell (ops of tests/layout_cases.py), checked between kit tap cells.
# magic: text in Magic's "why"; klayout: the deck's category. Empty: clean.
# A role "a|b" is a for a cell that has it, else b: the pass gate's P and P_B are the
# latch's F and F_B (its forward transmission gate's two gates, contacted one above the
# other left of its rows).

[[case]]
name = "li1_spacing_at_rule"      # the li1 of P (F) grown toward the li1 of P_B (F_B), to 0.170
ops = [["grow_toward", "li1", "pass|fwd_gate", "pass_b|fwd_gate_b", 170]]
magic = ""
klayout = ""

[[case]]
name = "li1_spacing_below_rule"   # 0.165: li.3
ops = [["grow_toward", "li1", "pass|fwd_gate", "pass_b|fwd_gate_b", 165]]
magic = "(li.3)"
klayout = "li.3"

[[case]]
name = "met1_spacing_at_rule"     # the met1 of P (F) grown toward the met1 of P_B (F_B), to 0.140
ops = [["grow_toward", "met1", "pass|fwd_gate", "pass_b|fwd_gate_b", 140]]
magic = ""
klayout = ""

[[case]]
name = "met1_spacing_below_rule"  # 0.135: met1.2 (m1.2 in the deck)
ops = [["grow_toward", "met1", "pass|fwd_gate", "pass_b|fwd_gate_b", 135]]
magic = "(met1.2)"
klayout = "m1.2"
