# Gate 7 cases: the LEF of scrl_inv_1 edited, checked against its GDS.
# pin: the pin edited; edge: nm added to its first RECT (x0 y0 x1 y1);
# layer: LEF layer put in place of the pin's; drop: the pin is removed.
# problem: a text the problem list must hold; "" = the LEF must pass.

[[case]]
name = "A_at_right_edge"           # A narrowed, its right side exactly on the shape's edge
pin = "A"
edge = [5, 0, 0, 0]
problem = ""

[[case]]
name = "A_right_one_step"
pin = "A"
edge = [5, 0, 5, 0]
problem = "leaves its li1 pin shape"

[[case]]
name = "A_left_one_step"
pin = "A"
edge = [-5, 0, -5, 0]
problem = "leaves its li1 pin shape"

[[case]]
name = "A_up_one_step"
pin = "A"
edge = [0, 5, 0, 5]
problem = "leaves its li1 pin shape"

[[case]]
name = "Y_down_one_step"
pin = "Y"
edge = [0, -5, 0, -5]
problem = "leaves its li1 pin shape"

[[case]]
name = "PHI_at_top_edge"            # PHI shortened, its top exactly on the shape's edge
pin = "PHI"
edge = [0, 5, 0, 0]
problem = ""

[[case]]
name = "PHI_right_one_step"
pin = "PHI"
edge = [5, 0, 5, 0]
problem = "leaves its met2 pin shape"

[[case]]
name = "VPWR_at_edge"
pin = "VPWR"
edge = [0, 0, 0, 0]
problem = ""

[[case]]
name = "VGND_down_one_step"
pin = "VGND"
edge = [0, -5, 0, -5]
problem = "leaves its met1 pin shape"

[[case]]
name = "VPB_left_one_step"
pin = "VPB"
edge = [-5, 0, -5, 0]
problem = "leaves its nwell pin shape"

[[case]]
name = "P_B_on_met1"
pin = "P_B"
layer = "met1"
problem = "GDS pin is on met2"

[[case]]
name = "PHI_B_dropped"
pin = "PHI_B"
drop = true
problem = "missing from the LEF"
