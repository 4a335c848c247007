# A user's ORFS design with lasplit cells beside kit cells (tests/test_fragment.py runs
# it through the flow to route): everything here is the design's own; lib/lasplit.mk
# brings the lasplit views and keeps the lasplit nets free.
USER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export DESIGN_NAME = user_top
export PLATFORM = sky130hd
export VERILOG_FILES = $(USER_DIR)/user_top.v
export SDC_FILE = $(USER_DIR)/user_top.sdc
# a core of 86 sites by 14 rows (the platform PDN needs 63 by 11: lib/lasplit.mk)
export DIE_AREA = 0 0 45 45
export CORE_AREA = 2.76 2.72 42.32 40.8
export IO_CONSTRAINTS = $(USER_DIR)/io.tcl
# room for the router beside the SCRL cells: without it, the stages' cells in one row
# beside their ports, detailed routing left one or two met1 shorts at F1 after 64 passes
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
include $(USER_DIR)/../../../lib/lasplit.mk
