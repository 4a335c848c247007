# scrl_pipe2 in OpenROAD-flow-scripts (sky130hd), run by lasplit.signoff.block:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk WORK_HOME=build/block NUM_CORES=2
# The structural netlist is placed and routed as written: no synthesis, no
# buffers, no resizing, no clock tree (power-clocks and SCRL nodes cannot pass
# through a buffer); every net is dont_touch (dont_touch.tcl). The flow's SDC
# (flow.sdc) has no clock: CTS on the power-clocks died (signal 11). Sign-off
# timing reads scrl_pipe2.sdc in OpenSTA.
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LASPLIT_REPO := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = scrl_pipe2
export DESIGN_NICKNAME = scrl_pipe2
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/scrl_pipe2.v
export VERILOG_FILES = $(BLOCK_DIR)/scrl_pipe2.v
export SDC_FILE = $(BLOCK_DIR)/flow.sdc

# lasplit views (lasplit build / lasplit lib) of every lasplit cell scrl_pipe2.v
# instantiates: LASPLIT_CELLS equals lasplit.signoff.block.cells() (a test holds it).
# lasplit.signoff.block sets the four variables on the make line (lists of LEF and
# GDS, the tt Liberty); these defaults are the repo's lib/ and build/.
export LASPLIT_CELLS ?= scrl_inv_1 scrl_nand2_1
export LASPLIT_LEFS ?= $(foreach c,$(LASPLIT_CELLS),$(LASPLIT_REPO)/lib/$(c).lef)
export LASPLIT_GDS ?= $(foreach c,$(LASPLIT_CELLS),$(LASPLIT_REPO)/build/$(c)/$(c).gds)
export LASPLIT_LIB ?= $(LASPLIT_REPO)/lib/lasplit_tt.lib
export ADDITIONAL_LEFS = $(LASPLIT_LEFS)
export ADDITIONAL_LIBS = $(LASPLIT_LIB)
export ADDITIONAL_GDS = $(LASPLIT_GDS)

# about 60 x 60 um: the platform PDN's met4/met5 straps need it
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# keep every instance and net as written
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export RECOVER_POWER = 0
export GPL_TIMING_DRIVEN = 0
export OR_SEED = 1

# Antennas without diodes: A, B, P and P_B reach only gates (0.117 um2 a net); the
# side-area ratio (400) allows about 27 um of met3 on them. With ports anywhere
# P2/P2_B went to the far edge (met3 ratio 734). So every port sits on the left
# edge, spaced 4 tracks (io.tcl), and global route may lift a long wire with a
# jumper (layer hop), never a diode (antenna.tcl).
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks
export POST_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/antenna.tcl
