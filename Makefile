# lasplit: build, sign off and characterize the library; route the demonstration block.
#   make            set up, then build and sign off every cell, Liberty at every corner,
#                   the energy sweep, datasheets and the routed block (the main job)
#   make test       set up, then the whole test suite (what CI runs)
#   make release    refuses while UNMET.md holds a row
SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
LASPLIT := $(PYTHON) -m lasplit
CELLS    = $(shell $(LASPLIT) cells)   # the registry (lasplit/cells), read after set-up
CORNERS := tt ss ff
SWEEP   := $(shell python3 -c "import tomllib;print(','.join(f'{r:g}n' for r in tomllib.load(open('lasplit/data/lasplit.toml','rb'))['waveform']['energy_sweep_ns']))")
JOBS    ?= $(shell nproc)

.PHONY: all setup cells signoff corners sim datasheets block test release bench clean

all: setup
	$(MAKE) signoff
	$(MAKE) -j3 corners
	$(MAKE) datasheets
	$(MAKE) block

$(VENV)/.stamp: pyproject.toml .ci/install
	python3 -c 'import sys; assert sys.version_info >= (3, 11), "lasplit needs Python 3.11"'
	bash .ci/install
	touch $@

setup: $(VENV)/.stamp

cells: setup
	$(LASPLIT) build $(CELLS) --grid hd --out build --lib lib

signoff: cells
	$(LASPLIT) signoff $(CELLS) --out build

corners: setup cells            # one pool over every corner; tt also writes lib/CELL.v
	$(LASPLIT) lib $(addprefix --corner ,$(CORNERS)) --out lib --build build

AUDIT   := $(shell python3 -c "import tomllib;print(','.join(f'{r:g}n' for r in tomllib.load(open('lasplit/data/lasplit.toml','rb'))['rules']['audit_ramps_ns']))")
LIBCORNERS := $(shell python3 -c "import tomllib;print(','.join(tomllib.load(open('lasplit/data/lasplit.toml','rb'))['signoff']['liberty_corners']))")

sim: cells                      # per cell: the energy sweep at tt; the audit ramps at every
                                # Liberty corner, with and without each optional device
	set -e; for c in $(CELLS); do \
	  $(LASPLIT) sim $$c --corner tt --ramps $(SWEEP) --out waves --build build; \
	  $(LASPLIT) sim $$c --corner $(LIBCORNERS) --ramps $(AUDIT) --tag audit --out waves --build build; \
	  for d in $$($(LASPLIT) cells --optional $$c); do \
	    $(LASPLIT) sim $$c --corner $(LIBCORNERS) --ramps $(AUDIT) --tag audit --without $$d \
	      --out waves --build build; \
	  done; \
	done

datasheets: sim                 # with the Liberty in lib/ (make corners)
	$(LASPLIT) datasheet $(CELLS) --waves waves --lib lib --out datasheets

block: cells                    # with the LEF and Liberty in lib/
	$(PYTHON) -m lasplit.signoff.block

test: setup
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup --durations=10 --junitxml=build/ci/junit.xml

bench: setup
	$(PYTHON) scripts/benchmark.py

release:
	python3 scripts/unmet.py --refuse
	$(MAKE) test
	@echo "release: UNMET.md is empty; tag with git tag v$$($(PYTHON) -c 'import lasplit;print(lasplit.__version__)')"

clean:
	rm -rf build waves work
