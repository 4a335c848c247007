# ORFS synthesis (the flow's own scripts, `make synth`) of a design tests/test_synth.py
# writes: a forward and reverse pair of every lasplit cell on one node each, beside
# RTL that abc maps to kit cells. Run as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tests/cases/synth_orfs.mk WORK_HOME=W synth
# with LASPLIT_SYNTH_DIR (synth_pair.v, synth_pair.sdc), LASPLIT_SYNTH_LIB (our Liberty)
# and LASPLIT_SYNTH_LEFS in the environment. The lasplit cells are not in DONT_USE_CELLS
# here: the Liberty's own guard is what keeps abc from them.
export DESIGN_NAME = synth_pair
export DESIGN_NICKNAME = synth_pair
export PLATFORM = sky130hd
export VERILOG_FILES = $(LASPLIT_SYNTH_DIR)/synth_pair.v
export SDC_FILE = $(LASPLIT_SYNTH_DIR)/synth_pair.sdc
export ADDITIONAL_LIBS = $(LASPLIT_SYNTH_LIB)
export ADDITIONAL_LEFS = $(LASPLIT_SYNTH_LEFS)
