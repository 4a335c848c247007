# Template-contract cases for lasplit.layout.conform, applied to every registered cell
# (ops of tests/layout_cases.py: roles, columns and layers, no box of one cell; nm are steps).
# problem: a text the problem list must hold; "" = the copy must keep the contract.
# A role "a|b" is a for a cell that has it, else b: an SCRL gate's PHI and first input
# A are the latch's F (its forward gate's nfet gate) and AF (its forward data).

[[case]]
name = "pfet_gate_at_0.360"       # the p row's first gate line moved left: 0.360 from the edge
# (the latch's gate contacts stand left of its diffusion: its p strip is stretched under the line)
ops = [["gate_to_edge", "p", "left", 360]]
problem = ""

[[case]]
name = "pfet_gate_at_0.355"
ops = [["gate_to_edge", "p", "left", 355]]
problem = "nm from the cell edge"

[[case]]
name = "met2_pin_off_track"       # PHI's (the latch's F's) pin shape 5 nm right of its track
ops = [["pin", "rail_hi|fwd_gate", "pin", 5, 0, 5, 0]]
problem = "not on a met2 track"

[[case]]
name = "rail_mcon_off_track"      # VGND's first rail mcon 5 nm right
ops = [["rail_mcon", "ground", 0, 5]]
problem = "rail mcons"

[[case]]
name = "nwell_overhang_short"
ops = [["move_layer", "nwell", 5, 0]]
problem = "nwell must be"

[[case]]
name = "pin_without_drawn_metal"  # the first input's (AF's) li1 pin shape grown 5 nm past its drawn li1
ops = [["pin", "input|fwd_data", "pin", 0, 0, 0, 5]]
problem = "has no drawn"

[[case]]
name = "hvtp_added"               # the kit's hvtp band (y 1.25 to 2.72) across the cell
ops = [["band", "hvtp", 1250, 2720]]
problem = "no hvtp"

[[case]]
name = "tap_added"
ops = [["edge", "tap", "top", 400]]
problem = "no tap"

[[case]]
name = "extra_nfet_gate"          # a poly line across the nfet strip at the Y contact
ops = [["poly_across", "n", "output"]]
problem = "; the schematic has"

# --- which rail is which: the rail and well pins on the template bands of their roles
# (ports named by role; VPWR top rail y 2.48..2.96, VGND bottom -0.24..0.24, VPB in the
# nwell 1.305..2.91, VNB in the p half 0..1.305)

[[case]]
name = "rails_swapped"            # VPWR's label on the bottom rail, VGND's on the top one
ops = [["swap", "power", "ground"]]
problem = "pin VPWR (power) must lie on the top rail"

[[case]]
name = "power_label_on_rail_inner_edge"
ops = [["label", "power", 0, -240]]
problem = ""

[[case]]
name = "power_label_below_rail"
ops = [["label", "power", 0, -245]]
problem = "pin VPWR (power) must lie on the top rail"

[[case]]
name = "ground_label_on_rail_inner_edge"
ops = [["label", "ground", 0, 240]]
problem = ""

[[case]]
name = "ground_label_above_rail"
ops = [["label", "ground", 0, 245]]
problem = "pin VGND (ground) must lie on the bottom rail"

[[case]]
name = "power_pin_shape_shorter"  # inside the band: the LEF gate wants the whole band
ops = [["pin", "power", "pin", 0, 5, 0, 0]]
problem = ""

[[case]]
name = "power_pin_shape_down_5"
ops = [["pin", "power", "pin", 0, -5, 0, -5]]
problem = "pin VPWR (power) must lie on the top rail"

[[case]]
name = "ground_pin_shape_up_5"
ops = [["pin", "ground", "pin", 0, 5, 0, 5]]
problem = "pin VGND (ground) must lie on the bottom rail"

[[case]]
name = "nwell_label_on_nwell_top"
ops = [["label", "nwell", 0, 190]]
problem = ""

[[case]]
name = "nwell_label_above_nwell"
ops = [["label", "nwell", 0, 195]]
problem = "pin VPB (nwell) must lie on the nwell"

[[case]]
name = "nwell_pin_shape_past_nwell"
ops = [["pin", "nwell", "pin", 0, 0, 0, 5]]
problem = "pin VPB (nwell) must lie on the nwell"

[[case]]
name = "pwell_pin_up_to_nwell"    # moved up, off the side edges, its top on the nwell's bottom
ops = [["label", "pwell", 0, 290], ["pin", "pwell", "pin", 5, 290, -5, 290]]
problem = ""

[[case]]
name = "pwell_pin_into_nwell"
ops = [["label", "pwell", 0, 295], ["pin", "pwell", "pin", 5, 295, -5, 295]]
problem = "pin VNB (pwell) must lie on the p half below the nwell"

[[case]]
name = "pwell_pin_below_cell"
ops = [["pin", "pwell", "pin", 5, -5, -5, -5]]
problem = "pin VNB (pwell) must lie on the p half below the nwell"

# --- the cell edge: outside the template's own bands, shapes lie strictly inside it
# (a 170 nm square, its outer edge `inset` nm inside the edge: 5 passes, 0 touches, -5 crosses)

[[case]]
name = "met1_left_edge_in_5"
ops = [["edge", "met1", "left", 5]]
problem = ""

[[case]]
name = "met1_left_edge_touching"
ops = [["edge", "met1", "left", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met1_left_edge_across"
ops = [["edge", "met1", "left", -5]]
problem = "reaches the cell edge"

[[case]]
name = "met1_right_edge_in_5"
ops = [["edge", "met1", "right", 5]]
problem = ""

[[case]]
name = "met1_right_edge_touching"
ops = [["edge", "met1", "right", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met1_right_edge_across"
ops = [["edge", "met1", "right", -5]]
problem = "reaches the cell edge"

[[case]]
name = "met2_left_edge_in_5"
ops = [["edge", "met2", "left", 5]]
problem = ""

[[case]]
name = "met2_left_edge_touching"
ops = [["edge", "met2", "left", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met2_left_edge_across"
ops = [["edge", "met2", "left", -5]]
problem = "reaches the cell edge"

[[case]]
name = "met2_right_edge_in_5"
ops = [["edge", "met2", "right", 5]]
problem = ""

[[case]]
name = "met2_right_edge_touching"
ops = [["edge", "met2", "right", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met2_right_edge_across"
ops = [["edge", "met2", "right", -5]]
problem = "reaches the cell edge"

[[case]]
name = "li1_left_edge_in_5"
ops = [["edge", "li1", "left", 5]]
problem = ""

[[case]]
name = "li1_left_edge_touching"
ops = [["edge", "li1", "left", 0]]
problem = "reaches the cell edge"

[[case]]
name = "li1_left_edge_across"
ops = [["edge", "li1", "left", -5]]
problem = "reaches the cell edge"

[[case]]
name = "li1_right_edge_in_5"
ops = [["edge", "li1", "right", 5]]
problem = ""

[[case]]
name = "li1_right_edge_touching"
ops = [["edge", "li1", "right", 0]]
problem = "reaches the cell edge"

[[case]]
name = "li1_right_edge_across"
ops = [["edge", "li1", "right", -5]]
problem = "reaches the cell edge"

[[case]]
name = "met2_top_edge_in_5"
ops = [["edge", "met2", "top", 5]]
problem = ""

[[case]]
name = "met2_top_edge_touching"
ops = [["edge", "met2", "top", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met2_bottom_edge_in_5"
ops = [["edge", "met2", "bottom", 5]]
problem = ""

[[case]]
name = "met2_bottom_edge_touching"
ops = [["edge", "met2", "bottom", 0]]
problem = "reaches the cell edge"

[[case]]
name = "poly_bottom_edge_in_5"
ops = [["edge", "poly", "bottom", 5]]
problem = ""

[[case]]
name = "poly_bottom_edge_touching"
ops = [["edge", "poly", "bottom", 0]]
problem = "reaches the cell edge"

[[case]]
name = "diff_top_edge_in_5"
ops = [["edge", "diff", "top", 5]]
problem = ""

[[case]]
name = "diff_top_edge_touching"
ops = [["edge", "diff", "top", 0]]
problem = "reaches the cell edge"

[[case]]
name = "met1_across_top_edge_on_rail"  # inside the VPWR rail band: part of the rail
ops = [["edge", "met1", "top", -5]]
problem = ""

[[case]]
name = "npc_outside_its_band_at_edge"
ops = [["edge", "npc", "left", 0]]
problem = "reaches the cell edge"
