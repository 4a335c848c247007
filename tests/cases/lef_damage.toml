# Gate 7 cases: the LEF of every registered cell edited, checked against its GDS.
# role: the pin edited, the port of that role (the first input for "input"; its first
# RECT); obs: [layer, side], the OBS rect of that
# layer nearest that side (full-width template bands left out unless a third
# element "bands" is given);
# edge: nm added to the RECT (x0 y0 x1 y1); reach: [side, inset], that side of the
# RECT inset nm inside SIZE (< 0: past it); layer: LEF layer put in place of the
# pin's; drop: the pin or rect is removed.
# gds: damage ops on the GDS first (tests/layout_cases.py), the LEF then made from
# it, or kept intact with keep_lef = true.
# problem: a text the problem list must hold; "" = the LEF must pass.
# A role "a|b" is a for a cell that has it, else b: for the latch, the first input A is
# AF (its forward data), PHI is F, PHI_B is R, P_B is F_B, and P (the gate's rightmost
# met2 pin) is R (the latch's rightmost).

[[case]]
name = "A_at_right_edge"           # A narrowed, its right side exactly on the shape's edge
role = "input|fwd_data"
edge = [5, 0, 0, 0]
problem = ""

[[case]]
name = "A_right_one_step"
role = "input|fwd_data"
edge = [5, 0, 5, 0]
problem = "leaves its li1 pin shape"

[[case]]
name = "A_left_one_step"
role = "input|fwd_data"
edge = [-5, 0, -5, 0]
problem = "leaves its li1 pin shape"

[[case]]
name = "A_up_one_step"
role = "input|fwd_data"
edge = [0, 5, 0, 5]
problem = "leaves its li1 pin shape"

[[case]]
name = "Y_down_one_step"
role = "output"
edge = [0, -5, 0, -5]
problem = "leaves its li1 pin shape"

[[case]]
name = "PHI_at_top_edge"            # PHI shortened, its top exactly on the shape's edge
role = "rail_hi|fwd_gate"
edge = [0, 5, 0, 0]
problem = ""

[[case]]
name = "PHI_right_one_step"
role = "rail_hi|fwd_gate"
edge = [5, 0, 5, 0]
problem = "leaves its met2 pin shape"

[[case]]
name = "VPWR_at_edge"
role = "power"
edge = [0, 0, 0, 0]
problem = ""

[[case]]
name = "VGND_down_one_step"
role = "ground"
edge = [0, -5, 0, -5]
problem = "leaves its met1 pin shape"

[[case]]
name = "VPB_left_one_step"
role = "nwell"
edge = [-5, 0, -5, 0]
problem = "leaves its nwell pin shape"

[[case]]
name = "P_B_on_met1"
role = "pass_b|fwd_gate_b"
layer = "met1"
problem = "GDS pin is on met2"

[[case]]
name = "PHI_B_dropped"
role = "rail_lo|rev_gate"
drop = true
problem = "missing from the LEF"

# --- which rail is which: VPWR's RECTs are the top rail band (0..W, 2.48..2.96),
# VGND's the bottom one (-0.24..0.24), against the hd template, not only the GDS

[[case]]
name = "VPWR_on_bottom_rail"
role = "power"
edge = [0, -2720, 0, -2720]
problem = "pin VPWR (power): its RECTs are not the top rail"

[[case]]
name = "VGND_on_top_rail"
role = "ground"
edge = [0, 2720, 0, 2720]
problem = "pin VGND (ground): its RECTs are not the bottom rail"

[[case]]
name = "rails_swapped_in_the_gds"   # the LEF made from that GDS agrees with it
gds = [["swap", "power", "ground"]]
problem = "pin VPWR (power): its RECTs are not the top rail"

[[case]]
name = "VPWR_top_5_short"           # inside its pin shape, short of the band
role = "power"
edge = [0, 0, 0, -5]
problem = "pin VPWR (power): its RECTs are not the top rail"

[[case]]
name = "VPWR_right_5_short"
role = "power"
edge = [0, 0, -5, 0]
problem = "pin VPWR (power): its RECTs are not the top rail"

[[case]]
name = "VGND_bottom_5_short"
role = "ground"
edge = [0, 5, 0, 0]
problem = "pin VGND (ground): its RECTs are not the bottom rail"

[[case]]
name = "VGND_left_5_short"
role = "ground"
edge = [5, 0, 0, 0]
problem = "pin VGND (ground): its RECTs are not the bottom rail"

[[case]]
name = "VPB_past_the_nwell"
role = "nwell"
edge = [0, 0, 0, 5]
problem = "pin VPB (nwell): RECT"

[[case]]
name = "VNB_up_to_the_nwell"        # GDS pin and label moved up, the pin's top on the nwell's bottom
gds = [["label", "pwell", 0, 290], ["pin", "pwell", "pin", 5, 290, -5, 290]]
problem = ""

[[case]]
name = "VNB_into_the_nwell"
gds = [["label", "pwell", 0, 295], ["pin", "pwell", "pin", 5, 295, -5, 295]]
problem = "pin VNB (pwell): RECT"

# --- SIZE holds every pin and OBS rect that is no template band

[[case]]
name = "OBS_met1_reaching_right_edge"
obs = ["met1", "right"]
reach = ["right", 0]
problem = ""

[[case]]
name = "OBS_met1_past_right_edge"
obs = ["met1", "right"]
reach = ["right", -5]
problem = "OBS met1: RECT"

[[case]]
name = "OBS_met1_reaching_left_edge"
obs = ["met1", "left"]
reach = ["left", 0]
problem = ""

[[case]]
name = "OBS_met1_past_left_edge"
obs = ["met1", "left"]
reach = ["left", -5]
problem = "lies outside SIZE"

[[case]]
name = "OBS_li1_reaching_bottom"
obs = ["li1", "bottom"]
reach = ["bottom", 0]
problem = ""

[[case]]
name = "OBS_li1_past_bottom"
obs = ["li1", "bottom"]
reach = ["bottom", -5]
problem = "OBS li1: RECT"

[[case]]
name = "P_pin_reaching_right_edge"  # GDS pin shape and metal widened to the edge, LEF made from it
gds = [["pin_to", "pass|rev_gate", "right", 0]]
problem = ""

[[case]]
name = "P_pin_past_right_edge"
gds = [["pin_to", "pass|rev_gate", "right", -5]]
problem = "lies outside SIZE"

[[case]]
name = "A_past_left_edge"
role = "input|fwd_data"
reach = ["left", -5]
problem = "lies outside SIZE"

# --- OBS against the GDS: every li1/met1/met2 shape that is no pin shape lies under an
# OBS or pin RECT of its layer

[[case]]
name = "OBS_met1_removed"
obs = ["met1", "right"]
drop = true
problem = "under no OBS or pin RECT"

[[case]]
name = "OBS_met1_5_short"
obs = ["met1", "right"]
edge = [0, 0, -5, 0]
problem = "drawn in the GDS, under no OBS or pin RECT"

[[case]]
name = "OBS_met1_5_grown"
obs = ["met1", "right"]
edge = [0, 0, 5, 0]
problem = ""

[[case]]
name = "OBS_li1_removed"
obs = ["li1", "top"]
drop = true
problem = "li1 at"

[[case]]
name = "OBS_li1_5_short"
obs = ["li1", "top"]
edge = [0, 0, 0, -5]
problem = "under no OBS or pin RECT"

[[case]]
name = "OBS_li1_5_grown"
obs = ["li1", "top"]
edge = [0, 0, 0, 5]
problem = ""

[[case]]
name = "OBS_li1_rail_band_removed"
obs = ["li1", "bottom", "bands"]
drop = true
problem = "under no OBS or pin RECT"

[[case]]
name = "met2_past_its_pin_no_OBS"   # P's met2 drawn 60 nm past its pin shape, old LEF kept
gds = [["pin", "pass|rev_gate", "drawn", 0, 0, 0, 60]]
keep_lef = true
problem = "met2 at"

[[case]]
name = "met2_past_its_pin_with_OBS" # the same GDS, the LEF made from it: an OBS covers it
gds = [["pin", "pass|rev_gate", "drawn", 0, 0, 0, 60]]
problem = ""
