# lasplit: build, sign off and characterize the library; route the demonstration block.
#   make            set up, then build and sign off every cell, Liberty at every corner,
#                   the energy sweep, datasheets and the routed block (the main job)
#   make test       set up, then the whole test suite (what CI runs)
#   make release    refuses while UNMET.md holds a row
#   make setup      the venv (.venv) alone; the command is then .venv/bin/lasplit
#                   (or `lasplit` after `. .venv/bin/activate`)
# Both use every core this machine gives (nproc): JOBS sets how many processes at once
# (pytest workers, ngspice runs of `lasplit lib`), e.g. "JOBS=2 make test" or "make JOBS=2".
# The block's flow runs on 2 cores (lasplit.signoff.block) whatever JOBS says.
SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
LASPLIT := $(PYTHON) -m lasplit
CELLS    = $(shell $(LASPLIT) cells)   # the registry (lasplit/cells), read after set-up
CORNERS := tt ss ff
SWEEP   := $(shell python3 -c "import tomllib;print(','.join(f'{r:g}n' for r in tomllib.load(open('lasplit/data/lasplit.toml','rb'))['waveform']['energy_sweep_ns']))")
JOBS    ?= $(shell nproc)
WHERE   := lasplit is $(VENV)/bin/lasplit: run \`. $(VENV)/bin/activate\` (or use $(VENV)/bin/lasplit)

.PHONY: all setup cells signoff corners sim datasheets block test release bench clean

all: setup
	$(MAKE) signoff
	$(MAKE) corners
	$(MAKE) datasheets
	$(MAKE) block

$(VENV)/.stamp: pyproject.toml .ci/install
	python3 -c 'import sys; assert sys.version_info >= (3, 11), "lasplit needs Python 3.11"'
	bash .ci/install
	touch $@
	@$(if $(filter setup,$(MAKECMDGOALS)),true,echo "$(WHERE)")

setup: $(VENV)/.stamp            # says where the command is (also at the first set-up of any goal)
	@$(if $(filter setup,$(MAKECMDGOALS)),echo "$(WHERE)",true)

cells: setup
	$(LASPLIT) build $(CELLS) --grid hd --out build --lib lib

signoff: cells
	$(LASPLIT) signoff $(CELLS) --out build

corners: setup cells            # one pool of JOBS ngspice runs over every corner (its progress
                                # on stderr); tt also writes lib/CELL.v
	$(LASPLIT) lib $(addprefix --corner ,$(CORNERS)) --jobs $(JOBS) --out lib --build build

AUDIT   := $(shell python3 -c "import tomllib;print(','.join(f'{r:g}n' for r in tomllib.load(open('lasplit/data/lasplit.toml','rb'))['rules']['audit_ramps_ns']))")
LIBCORNERS := $(shell python3 -c "import tomllib;print(','.join(tomllib.load(open('lasplit/data/lasplit.toml','rb'))['signoff']['liberty_corners']))")

# `lasplit sim` exits 1 when a ramp misses its levels or the fit is not met, 2 on bad
# input. Here it makes the figures the datasheets report, misses included (both cells
# miss their levels at 2 ns of the sweep, said on their datasheets; the audits at ff,
# 20 ns, miss neutral at the first read boundary, Y's start from the operating point):
# MISSED_OK lets exit 1 pass (the table says what missed) and stops on 2 or any other
# failure.
MISSED_OK := || [ $$? -eq 1 ]

sim: cells                      # per cell: the energy sweep at tt; the audit ramps at every
                                # Liberty corner
	set -e; for c in $(CELLS); do \
	  $(LASPLIT) sim $$c --corner tt --ramps $(SWEEP) --out waves --build build $(MISSED_OK); \
	  $(LASPLIT) sim $$c --corner $(LIBCORNERS) --ramps $(AUDIT) --tag audit --out waves \
	    --build build $(MISSED_OK); \
	done

datasheets: sim                 # with the Liberty in lib/ (make corners) and the committed
                                # reports/ (what a device buys, measured by tests/test_optional.py);
                                # one cell's page again: make datasheets CELLS=scrl_tgl_1
	$(LASPLIT) datasheet $(CELLS) --waves waves --lib lib --reports reports --out datasheets

block: cells                    # with the LEF and Liberty in lib/
	$(PYTHON) -m lasplit.signoff.block

test: setup                     # build/ci/run.txt: the workers, for `make bench`'s projection
	mkdir -p build/ci && echo "jobs $(JOBS) cores $$(nproc)" > build/ci/run.txt
	LASPLIT_TEST_JOBS=$(JOBS) $(PYTHON) -m pytest -n $(JOBS) --dist loadgroup --durations=10 --junitxml=build/ci/junit.xml

bench: setup
	$(PYTHON) scripts/benchmark.py

release:
	python3 scripts/unmet.py --refuse
	$(MAKE) test
	@echo "release: UNMET.md is empty; tag with git tag v$$($(PYTHON) -c 'import lasplit;print(lasplit.__version__)')"

clean:
	rm -rf build waves work
