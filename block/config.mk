# scrl_pipe2 in OpenROAD-flow-scripts (sky130hd), run by lasplit.signoff.block:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk WORK_HOME=build/block NUM_CORES=2
# The lasplit views and the settings that keep the lasplit nets free (dont_touch on
# every net that reaches a lasplit signal pin: here every net) come from
# lib/lasplit.mk, the fragment a user's design includes. What is here is the block's
# own: its netlist, placed as written (no synthesis), its die, its pins, its antennas.
# The flow's SDC (flow.sdc) has no clock; sign-off timing reads scrl_pipe2.sdc in OpenSTA.
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = scrl_pipe2
export DESIGN_NICKNAME = scrl_pipe2
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/scrl_pipe2.v
export VERILOG_FILES = $(BLOCK_DIR)/scrl_pipe2.v
export SDC_FILE = $(BLOCK_DIR)/flow.sdc

# the lasplit cells scrl_pipe2.v instantiates (lasplit.signoff.block.cells(); a test
# holds them equal); lasplit.signoff.block sets LASPLIT_LEFS, LASPLIT_GDS and
# LASPLIT_LIB on the make line, the fragment's defaults are the repo's lib/ and build/.
export LASPLIT_CELLS ?= scrl_inv_1 scrl_nand2_1 scrl_tgl_1
include $(BLOCK_DIR)/../lib/lasplit.mk

# 22 ports on the left edge, 3 met3 tracks (2.04 um) apart, need about 45 um of edge
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Antennas without diodes: A, B, P and P_B reach only gates (0.117 um2 a net), the
# latch's F, F_B, R and R_B one gate each (0.054 or 0.063 um2); the side-area ratio
# (400) allows about 27 um of met3 on the first, about 13 um on the latch's. With
# ports anywhere P2/P2_B went to the far edge (met3 ratio 734). So every port sits on
# the left edge (io.tcl), 3 tracks apart: spaced 4 tracks, the 22 ports filled a
# 72 um edge, R3's port lay 10 um from the latch and its net broke the ratio (met3
# 441). Global route may lift a long wire with a jumper (layer hop), never a diode
# (antenna.tcl). The flow's own repair would stop at a dont_touch net (ODB-0373)
# rather than add a diode: it is not run.
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl
export PLACE_PINS_ARGS = -min_distance 3 -min_distance_in_tracks
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/antenna.tcl
