# lasplit.mk: place lasplit's SCRL cells safely in an OpenROAD-flow-scripts design
# (platform sky130hd). Include it from the design's config.mk after its own settings:
#
#   export DESIGN_NAME = top
#   export PLATFORM = sky130hd
#   export VERILOG_FILES = ...        # lasplit cells instantiated by name (scrl_inv_1 F1 (...))
#   export SDC_FILE = ...
#   include /path/to/lasplit/lib/lasplit.mk
#
# It sets (measured with OpenROAD 26Q2; tests/test_fragment.py runs a user's design):
# - the views of LASPLIT_CELLS (default: every lasplit cell): LEF and the tt Liberty
#   from this folder (the platform reads the kit's tt_025C_1v80), GDS from
#   LASPLIT_GDS_DIR/CELL/CELL.gds. GDS are built, never committed: `make cells` in the
#   lasplit clone (`lasplit build`) writes them to its build/. LASPLIT_LEFS, LASPLIT_LIB
#   and LASPLIT_GDS take other files.
# - DONT_USE_CELLS += every lasplit cell: abc and the resizer never pick one.
# - POST_SYNTH_TCL (block/dont_touch.tcl): set_dont_touch on every net that reaches a
#   signal pin of a lasplit cell (power-clocks, pass-gate and latch-gate controls,
#   inputs, outputs).
#   buffer_ports, repair_design and repair_timing leave those nets and their cells
#   alone and still buffer, size and repair the design's own logic, so
#   DONT_BUFFER_PORTS=1 (no port buffer in the whole design) is not needed. Without
#   the hook ORFS put sky130_fd_sc_hd__clkdlybuf4s50_1 on every port of a lasplit net.
# - PRE_CTS_TCL (block/cts_nets.tcl): clock trees on the design's own clocks only. A
#   power-clock the SDC defines as a clock gets none (TritonCTS ignores dont_touch and
#   stops with ODB-0372 on one with two sinks or more).
# Your own POST_SYNTH_TCL and PRE_CTS_TCL, set before the include, run after lasplit's;
# set after it, they replace lasplit's.
#
# Antennas: the flow's repair_antennas does not skip a dont_touch net either; it adds
# no diode to a lasplit net but stops with "[ERROR ODB-0373] Attempt to connect iterm
# to dont_touch net NET" when jumpers leave NET over the antenna ratio (inputs and
# pass-gate controls reach only gates). Keep such ports near their cells
# (IO_CONSTRAINTS), or set SKIP_ANTENNA_REPAIR=1 and repair with jumpers only, as
# block/config.mk does.
# Power grid: the platform's PDN (met4 straps 1.6 um at a 27.14 um pitch from 13.57 um,
# met5 at 27.2 from 13.6) needs a core at least 28.77 um wide and 28.8 um high:
# 63 sites by 11 rows (28.98 x 29.92 um); one site or one row less stops at PDN-0185. E.g.
# DIE_AREA = 0 0 35 35, CORE_AREA = 2.76 2.72 32.2 32.64; leave the router room beside
# the cells (a 5-cell design there left 3 met1 shorts after 64 detailed-route passes).
# Check the routed result: python3 -m lasplit.signoff.block --check RESULTS/6_final.odb
# (every power-clock and pass-gate net from its port to lasplit pins with nothing between).

LASPLIT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# every lasplit cell: the registry, lasplit/cells/__init__.py (tests/test_fragment.py holds them equal)
LASPLIT_ALL_CELLS := scrl_inv_1 scrl_nand2_1 scrl_tgl_1

ifneq ($(PLATFORM),sky130hd)
  $(error lasplit.mk: lasplit cells sit in sky130_fd_sc_hd rows: set PLATFORM = sky130hd before the include (it is '$(PLATFORM)'))
endif
export LASPLIT_CELLS ?= $(LASPLIT_ALL_CELLS)
ifneq ($(filter-out $(LASPLIT_ALL_CELLS),$(LASPLIT_CELLS)),)
  $(error lasplit.mk: unknown cell(s) $(filter-out $(LASPLIT_ALL_CELLS),$(LASPLIT_CELLS)) in LASPLIT_CELLS: lasplit cells are $(LASPLIT_ALL_CELLS))
endif

export LASPLIT_GDS_DIR ?= $(LASPLIT_HOME)/build
export LASPLIT_LEFS ?= $(foreach c,$(LASPLIT_CELLS),$(LASPLIT_HOME)/lib/$(c).lef)
export LASPLIT_LIB ?= $(LASPLIT_HOME)/lib/lasplit_tt.lib
export LASPLIT_GDS ?= $(foreach c,$(LASPLIT_CELLS),$(LASPLIT_GDS_DIR)/$(c)/$(c).gds)
# LEF and Liberty are read from synthesis on: missing, they stop the flow here; the GDS
# only at the last step (finish), so a design may be placed and routed before `make cells`
LASPLIT_MISSING := $(filter-out $(wildcard $(LASPLIT_LEFS) $(LASPLIT_LIB)),$(LASPLIT_LEFS) $(LASPLIT_LIB))
ifneq ($(LASPLIT_MISSING),)
  $(error lasplit.mk: view(s) missing: $(LASPLIT_MISSING): in $(LASPLIT_HOME) run `make cells` (LEF) or `make corners` (Liberty), or set LASPLIT_LEFS / LASPLIT_LIB)
endif
LASPLIT_MISSING_GDS := $(filter-out $(wildcard $(LASPLIT_GDS)),$(LASPLIT_GDS))
ifneq ($(LASPLIT_MISSING_GDS),)
  $(warning lasplit.mk: GDS missing: $(LASPLIT_MISSING_GDS): the flow's last step (finish) needs them: in $(LASPLIT_HOME) run `make cells`, or set LASPLIT_GDS_DIR)
endif

export ADDITIONAL_LEFS += $(LASPLIT_LEFS)
export ADDITIONAL_LIBS += $(LASPLIT_LIB)
export ADDITIONAL_GDS += $(LASPLIT_GDS)
export DONT_USE_CELLS += $(LASPLIT_ALL_CELLS)

# lasplit's hooks first, then the design's own (kept in LASPLIT_USER_...)
LASPLIT_POST_SYNTH_TCL := $(LASPLIT_HOME)/block/dont_touch.tcl
LASPLIT_PRE_CTS_TCL := $(LASPLIT_HOME)/block/cts_nets.tcl
ifneq ($(POST_SYNTH_TCL),$(LASPLIT_POST_SYNTH_TCL))
  export LASPLIT_USER_POST_SYNTH_TCL := $(POST_SYNTH_TCL)
endif
ifneq ($(PRE_CTS_TCL),$(LASPLIT_PRE_CTS_TCL))
  export LASPLIT_USER_PRE_CTS_TCL := $(PRE_CTS_TCL)
endif
export POST_SYNTH_TCL := $(LASPLIT_POST_SYNTH_TCL)
export PRE_CTS_TCL := $(LASPLIT_PRE_CTS_TCL)
