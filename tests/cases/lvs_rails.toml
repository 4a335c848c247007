# Row LVS cases (lasplit.signoff.lvs.lvs_row): each registered cell damaged with the ops of
# tests/layout_cases.py (ports by role), extracted between kit tap cells and compared
# with the row's schematic. problem: a text one of the reasons must hold; "" = the
# row must match uniquely with no port error. netgen itself calls some of the failing
# rows a unique match (a port the cell lost is a disconnected pin to it): the judge's
# pin table check fails them.

[[case]]
name = "rails_swapped"                  # VPWR's label on the bottom rail, VGND's on the top one
ops = [["swap", "power", "ground"]]
problem = "pin mismatches: layout VGND / schematic VPWR"

[[case]]
name = "power_label_on_ground_rail"     # both labels on the bottom rail: VPWR shorted to VGND
ops = [["label", "power", 0, -2720]]
problem = "layout (no matching pin) / schematic VPWR"

[[case]]
name = "ground_label_on_power_rail"
ops = [["label", "ground", 0, 2720]]
problem = "pin mismatches: layout (no matching pin) / schematic VPWR"

[[case]]
name = "power_label_on_rail_inner_edge"  # still on the top rail
ops = [["label", "power", 0, -240]]
problem = ""

[[case]]
name = "power_label_below_rail"          # on no metal: the cell has no VPWR on the rail
ops = [["label", "power", 0, -245]]
problem = "layout (no matching pin) / schematic VPWR"

[[case]]
name = "ground_label_on_rail_inner_edge"
ops = [["label", "ground", 0, 240]]
problem = ""

[[case]]
name = "ground_label_above_rail"
ops = [["label", "ground", 0, 245]]
problem = "layout (no matching pin) / schematic VGND"
