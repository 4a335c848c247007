# lasplit

Adiabatic standard cells for SkyWater SKY130 that abut `sky130_fd_sc_hd`:
split-level charge-recovery logic (SCRL: S. G. Younis, *Asymptotically Zero Energy
Computing Using Split-Level Charge Recovery Logic* (MIT PhD thesis, 1994), ch. 4) now,
static adiabatic (S2LAL, 2LAL) later. A shuttle team drops an adiabatic pipeline
into an ordinary hd block: our cells sit in hd rows (2.72 um high, 0.46 um sites,
met1 rails that only bias the wells) beside the kit's tap cells, and take their
power-clocks (PHI, PHI_B) and pass-gate controls (P, P_B) on met2 tracks of their own.

This release holds three cells, each taken through every sign-off step (each step
is a test that fails on a miss, run on every registered cell, or on every cell of the
family whose bench it tests):

| cell | family | function | sites | kit counterpart |
|---|---|---|---|---|
| `scrl_inv_1` | `scrl_gate` | Y = !A (Younis, *Asymptotically Zero Energy Computing...*, Fig. 4.1) | 4 | `sky130_fd_sc_hd__inv_1` (3) |
| `scrl_nand2_1` | `scrl_gate` | Y = !(A&B), with a hold pfet on the series node | 6 | `sky130_fd_sc_hd__nand2_1` (3) |
| `scrl_tgl_1` | `scrl_latch` | the bidirectional latch: Y takes AF while F is on, holds while F and R are off, is returned to vdd/2 by AR while R is on (Lecture notes on SCRL, the bidirectional latch; Younis, sec. 4.3) | 5 | `sky130_fd_sc_hd__dlxtp_1` (12) |

A cell is a short description in `lasplit/cells/CELL.py` (its family, its roles, its
function, its kit counterpart, its transistor rows as stick columns) beside its
hand-written schematic `schematics/CELL.cdl`; the layout, the views, the benches and
the tests follow from it. `lasplit cells` lists the registry
(`lasplit/cells/__init__.py`), which the Makefile, the CLI, the tests and CI read.

A cell's family (`lasplit/cells/family.py`) selects which roles its ports take and
how many of each (the one role table, `lasplit/roles.py`, says what each role is: its
pin layer, LEF direction and use, its words on the datasheet), and the modules of its
cycle, bench, characterization, Liberty group, Verilog model and datasheet; the CLI,
the Liberty writer and the characterizer's pool ask the family, never the cell's pins.
`scrl_gate` is the inverting gate with its pass gate (`lasplit/sim/sequence.py`,
`bench.py`, `characterize.py`, `views/liberty.py`, `verilog.py`, `datasheet.py`);
`scrl_latch` the bidirectional latch (`lasplit/sim/latch.py`, `latch_bench.py`,
`latch_characterize.py`, `views/liberty_latch.py`, `verilog_latch.py`,
`datasheet_latch.py`). The GDS, LEF and schematic of the two gates came out of this
machinery byte for byte as before it (`tests/cases/view_digests.toml`, held by
`tests/test_digests.py`).

The code and these pages cite documents by title and section; on the project's
machines `../shared/reference/INDEX.md`, beside the clone, names each one's copy and
where to look in it. The routed block and the clocking scheme it runs on (6 phases,
12 ticks) are explained in [block/README.md](block/README.md).

## Set-up and the two commands

On a fresh machine of the project's kind (`chip`: Magic, netgen, KLayout,
ngspice, Icarus, Verilator, Yosys, OpenSTA, OpenROAD-flow-scripts and sky130A in
`PDK_ROOT`), in the clone:

```sh
make          # set up, then the main job: build and sign off every cell, the Liberty
              # at every corner, the energy sweep and audits, datasheets, the routed block
make test     # set up, then the whole test suite (what CI runs)
```

Both set up what they need (`.ci/install`: Debian packages if missing, a venv in
`.venv` with `pip install -e .[test]`). `make test` needs nothing beside the clone:
the project reads its own copy of the spec (`lasplit/data/lasplit.toml`); CI
(`.ci/run`) also checks, as a stage of its own, that this copy equals
`../shared/spec/lasplit.toml`. `make release` refuses while `UNMET.md` holds a row.

Both use every core (`nproc`): `JOBS` sets how many processes run at once (pytest
workers, ngspice runs of `lasplit lib`), e.g. `make JOBS=2` or `make test JOBS=2`.
The flow of the block runs on 2 cores whatever `JOBS` says. Measured here: the main
job took about 7 min on 8 cores with two cells (the table below, commit 31feec6). With
the three cells of this release `.ci/run` (2511 tests) took 19.2 min on 2 cores and 6.4
min on 8 (commit c85543e, clean clones with an empty HOME, `taskset -c 0,1` with the other
cores idle, then alone on 8); with two cells it took 14.0 min on 2 (commit 31feec6),
within the 17 minutes set then for those two. `make bench` projects 30.0 min on 2 cores
for 5 cells and the ring, 107.0 min for 20 cells (from the c85543e 2-core run's JUnit
report; `scripts/benchmark.py` says how).

## Reaching the command

`make setup` makes the venv alone; the command is then `.venv/bin/lasplit`, or
`lasplit` once the venv is active in your shell:

```sh
make setup                  # the venv (.venv), also made by make and make test
. .venv/bin/activate        # lasplit on PATH in this shell (deactivate: `deactivate`)
lasplit --help              # every command; `lasplit COMMAND --help`: its options, defaults, units
lasplit cells               # the registered cells
```

## Everyday calls

Each writes into the folders it is given (here `try/`; the defaults are `build/`,
`lib/`, `waves/`, `datasheets/`, where `make` keeps the library's own):

```sh
lasplit build scrl_inv_1 scrl_nand2_1 scrl_tgl_1 --grid hd --out try --lib try   # GDS + CDL in try/CELL/, LEF in try/
lasplit signoff scrl_inv_1 --out try --lib try    # template, DRC, LVS, LEF, pin access, XOR: PASS or FAIL each
lasplit sim scrl_inv_1 --corner tt --ramps 2n,20n,200n --out try --build try   # exits 1: Y misses its levels at 2 ns
lasplit rules try/scrl_inv_1_tt.raw                # spark, squelch and fight audit of those waves
lasplit lib --corner tt --cells scrl_inv_1 --out try --build try   # try/lasplit_tt.lib and try/scrl_inv_1.v
lasplit datasheet scrl_inv_1 --waves try --lib lib --out try   # exits 2: names the sim run it lacks
lasplit energy block/scrl_pipe2.v --corner tt --ramp 20n       # a block's energy per data item
lasplit --kit nokit cells                          # exits 2: one line, the problem and the fix
```

The library's own jobs are make targets (each sets up first; `make` runs them all):

| target | what | measured, 8 cores (commit 31feec6, a clean clone, each target alone) |
|---|---|---|
| `make cells` | `lasplit build` of every cell: build/CELL/CELL.gds, .cdl; lib/CELL.lef | 1 s |
| `make signoff` | `lasplit signoff` of every cell | 26 s |
| `make corners` | `lasplit lib` at tt, ss, ff in one pool of `JOBS` runs: lib/lasplit_CORNER.lib, lib/CELL.v (two ngspice sessions a cell and corner, 620 CPU-s in all) | 2.6 min |
| `make sim` | the tt energy sweep (2 ns to 1 us) and the audits of every cell, in waves/, one ngspice run at a time | 3.3 min |
| `make datasheets` | `make sim`, then datasheets/CELL.md and its pictures from lib/ and waves/ (`lasplit datasheet` alone: 9 s) | 3.1 min |
| `make block` | scrl_pipe2 through OpenROAD-flow-scripts (2 cores) and its sign-off ([block/README.md](block/README.md)) | 46 s |

**Exit status** (every command): 0 all good; 1 a figure missed: `signoff` a gate
failed, `sim` Y missed its levels at some ramp or the energy fit is not met (the
table says which, in words, under a legend of what "levels" means), `rules` the
audit found events; 2 bad input or a missing tool, kit or view, said in one line
`lasplit: error: ...` that names the problem and the fix (the command that makes a
missing view, say). Views are written to a temporary file and renamed: a failed run
never leaves a half-written LEF, Liberty or datasheet over a good one.

**Progress**: long runs (`lasplit lib`, `lasplit sim` over several corners, the
block's flow and sign-off) say on stderr what runs, how far it is and an estimate of
what is left: one rewritten line on a terminal, one line a step into a pipe or a log.
stdout keeps what scripts read; `sim` prints its header before the run and each
corner's table as it ends.

**Datasheets** (`datasheets/CELL.md`): pins (role, layer, place, capacitance), the
function with its neutral and released states, the power-clock sequence as a timing
diagram, area, energy against ramp time beside the kit cell (table and plot), delays,
setup and hold, leakage by state, the operating range and the interface rules, and what
a device buys where a committed report holds it (reports/, figures of the test run it
names); the pictures `CELL_layout.svg`, `CELL_timing.svg` and `CELL_energy.svg` beside the page
are written by `lasplit datasheet` byte for byte the same from the same views.

## Using the cells in your own flow

**OpenROAD-flow-scripts.** Include `lib/lasplit.mk` from your design's `config.mk`,
after your own settings (platform sky130hd), and instantiate the cells by name in
your Verilog beside your RTL:

```make
export DESIGN_NAME = top
export PLATFORM = sky130hd
export VERILOG_FILES = top.v
export SDC_FILE = top.sdc
include /path/to/lasplit/lib/lasplit.mk
```

It adds the views (LEF and tt Liberty from lib/, GDS from build/: `make cells`),
puts every lasplit cell in `DONT_USE_CELLS`, and hooks two steps: after synthesis
every net that reaches a lasplit signal pin is `dont_touch` (so `buffer_ports`,
`repair_design` and `repair_timing` leave the power-clocks, pass-gate controls and
SCRL nodes alone and still buffer your own logic: no `DONT_BUFFER_PORTS`), and
before CTS the clock trees are built on your own clocks only, never on a power-clock
your SDC defines. The fragment's header says the rest: the smallest core the
platform's power grid takes (63 sites by 11 rows), antenna repair, your own hooks.
`make block` runs `block/config.mk`, which includes the same fragment. On the routed
result, `python3 -m lasplit.signoff.block --check results/sky130hd/DESIGN/base/6_final.odb`
checks that every power-clock and pass-gate net runs from its port to lasplit pins
with nothing between and that nothing was added to an SCRL node (exit 1 names the
net).

**Synthesis.** A forward gate and its reverse gate drive one node by design: Y is
`inout` with `three_state` in the Liberty and `inout` in the Verilog models, so
Yosys's `check` takes the pair (two outputs would be "multiple conflicting
drivers"). Every lasplit cell is `dont_use` in the Liberty: abc never infers one
from ordinary RTL. The Verilog models follow the kit's: an include guard,
`` `default_nettype none ``, `USE_POWER_PINS` (VPWR VGND VPB VNB) and `FUNCTIONAL`
(no specify block, for Verilator):

```sh
yosys -q -p "read_liberty -lib lib/lasplit_tt.lib; read_verilog block/scrl_pipe2.v; hierarchy -check -top scrl_pipe2; check -assert"
verilator --lint-only -Wall -DFUNCTIONAL lib/scrl_inv_1.v
verilator --lint-only -Wall -DFUNCTIONAL -DUSE_POWER_PINS lib/scrl_nand2_1.v
```

**Liberty.** Beside the tables, as the kit's: `related_bias_pin` on VPWR and VGND,
`power_down_function` on Y, `cell_footprint`, `max_transition` on every pin (the
largest ramp on the inputs, the largest transition the tables hold on Y), and each
input's setup and hold against PHI. **A kit cell may not take Y**: Y rests at vdd/2
and its slew is the power-clock's ramp (19.8 ns at 20 ns ramps, tt, 10 fF), against
the kit's `max_transition` of 1.5 ns on its inputs; OpenSTA reports it as a slew
violation. Y drives lasplit inputs only (the datasheets' interface rules).

**Energy.** `report_power` (OpenSTA, OpenROAD) adds to every output a CMOS switching
energy, C V^2 / 2 a transition (about 16 fJ an item at 10 fF), to the Liberty's
internal energy (0.39 fJ an item for scrl_inv_1 at 20 ns ramps), which already counts
every source of the cell and its reverse gate, the load included: for lasplit cells
its figure is wrong by a factor of about 40. `lasplit energy NETLIST --corner tt --ramp 20n
[--spef ROUTED.spef]` reports the true energy per data item from the Liberty, node by
node (each node once, by its forward gate), with the routed wire load when given.

## Conventions

- Models: `libs.tech/combined/sky130.lib.spice` everywhere (one model set; it
  loads several times faster than `libs.tech/ngspice` and gives other numbers). A
  deck loads its corner's section of it, cut to the devices the decks use
  (`lasplit/sim/models.py`): the same numbers to the digit, loaded in a small part of
  the time. The cut file is made from the kit at run time, never committed, in
  `$LASPLIT_CACHE` (default `lasplit-UID` in `$TMPDIR` or `/tmp`), and made again when
  a kit file it came from changes.
- The SCRL cycle (`lasplit/sim/sequence.py`) is written once: 8 ticks of one
  ramp time T, one event a tick: the inputs take their values, the forward gate
  F splits its rails, the reverse gate R (its pass gate the complement) splits,
  F hands Y over to R by one swing of P, F merges, R merges and returns Y to
  vdd/2, P swings back, the inputs return to vdd/2.
- The reverse gate's wiring is written there too (`sequence.wiring`): R is an
  `scrl_inv_1` fed the complement of Y, the inverter's own A, or for a cell that
  is not invertible (the NAND) a source of its own, AR, as the next stage's
  inverse would in a pipeline (Younis, *Asymptotically Zero Energy Computing...*,
  sec. 4.3). Data items come from each
  cell's function (`sequence.data`): every input state, the output alternating
  item by item (the NAND: 00, 11, 01, 11, 10, 11), so a period starts and ends
  in the same state; energy is per item over a whole period.
- Solver settings (`lasplit.sim.ngspice.OPTIONS`, every deck): reltol 1e-6, abstol
  1e-14, vntol 1e-8, chgtol 1e-18, gear, and a largest step of T/200 for a ramp time
  T. Measured on these machines in schematic-level ngspice runs before any layout:
  looser settings overstated the energy of ramped charging by 25 to 200 %; with
  these, an RC charged by a linear ramp matched the closed-form energy within 0.4 %.
  They can abort ("Timestep too small"), and an aborted run can leave a wrong number
  behind: `lasplit.sim.ngspice.run` refuses every run that aborted. The kit cell's
  input edges in the energy bench are 0.3 ns (0 to 100 %): 0.1 ns edges aborted with these
  settings in a schematic-level run of the 6-stage SCRL ring; 0.3 ns ran there.
- Every ngspice deck that loads the models sets the spec's gmin (1e-15 S);
  ngspice's default (1e-12 S across every junction) is a convergence aid that
  would be counted as energy and leakage. `lasplit.sim.ngspice.run` refuses a
  deck without it.
- Each `lasplit sim` run, and each piece of a `lasplit lib` run, simulates in a
  folder of its own (removed when it succeeds), so runs of one cell and corner
  may share a build folder; the extraction there is done once, under a lock.
- `lasplit lib` cuts each cell and corner into a few independent ngspice sessions
  and runs them all as one pool: a local process pool of `--jobs` workers (the
  core count by default), or with `--scheduler tcp://HOST:8786` the workers of a
  Dask distributed cluster (`pip install 'lasplit[dask]'`; its workers must
  import lasplit, reach the kit, write under the build folder and make the cut
  model files where the client does: the same `$LASPLIT_CACHE`, or `$TMPDIR` and
  user). The Liberty
  is the same to the byte whatever runs it. `make bench` prints wall and CPU
  seconds per cell and corner and the projected CI minutes on 2 cores. In the 2-core
  run above, the longest single piece is the Liberty gate's fixture (339 s): the check
  of the committed library at three corners (each setup and hold simulated at its
  committed value -/+ the tolerance, every other figure regenerated) and the
  independent benches, whose setup and hold searches start at the library's value.
- Verilog model: 1'b0/1'b1 are the rails, 1'bx is the neutral level vdd/2, 1'bz
  a released output; with `USE_POWER_PINS`, Y is 1'bx unless VPWR and VGND sit at
  their rails (the Liberty's power_down_function).
- Liberty: PHI is the clock pin; one arc from the PHI split edge to Y for each
  input state (`when` the state: cell_rise where Y rises, cell_fall where it
  falls), derived from the function (`lasplit/cells/logic.py`); each input's setup
  and hold against PHI with the others at a state that makes Y depend on it (the
  hold: the earliest return of the input to vdd/2 after which Y, read when F has
  handed it to R, still holds its level; rise_constraint for an input that rises
  back from 0). Delays run
  from the midpoint of each signal's own swing (75 % of vdd rising, 25 % falling,
  for split-level signals), slews 20-80 % of the own swing; the transition index
  is the ramp time (slew_derate_from_library 0.6). Energy is per data item from
  every source.
- The latch's cycle (`lasplit/sim/latch.py`) is written once too: 8 ticks, one event a
  tick: F turns on while AF and Y rest at vdd/2, AF takes the item's level and Y with
  it, F turns off, AF returns while Y holds (both gates off), AR takes Y's level, R
  turns on, AR returns to vdd/2 taking Y with it, R turns off. Its bench
  (`lasplit sim scrl_tgl_1`) reads Y at the end of F's flat, of the hold and of R's
  flat, the voltage across each gate as it turns on (against the spec's event_v), and
  the energy per item beside `sky130_fd_sc_hd__dlxtp_1` on the same load and data.
  The static mode (Y always joined to one input) is stated on its datasheet, not run.
- The latch's Liberty is in the kit's latch style, the form OpenSTA times as a
  level-sensitive latch with time borrowed: one `latch` group (enable F, data_in AF,
  Y's function IQ), AF -> Y and F -> Y arcs, AR -> Y with R -> Y three_state enable and
  disable arcs, setup and hold of AF against F's closing edge and of AR against R's,
  F and R clock pins.
- Planted faults are patches (`tests/patches/`, applied by `tests/patches.py` to a
  copy of a schematic, netlist, stimulus file or SDC; each says in its first line that
  it is a deliberate test bug). The product keeps no switch that removes a device or
  injects a fault.

## Layout: stick rows on gdstk, not laygo2

A cell module states its layout as stick rows (`lasplit/layout/stick.py`,
librecell's two rows of columns and OpenRAM's gate pitch from the rules):

    p=("S", "B", "YB", "B", "PHI", "A", "YB", "P_B", "Y"),     # net, gate, net, ...
    n=("-", "-", "PHI_B", "B", "S", "A", "YB", "P", "Y"),      # "-": no diffusion
    gates={"B": "c1 mid", "A": "g2 mid", "P": "c5 mid", "P_B": "c5 upper"},
    routes=(Route("YB", "li1", "upper", "p1 p3 n3:met2"), Route("S", "met1", 4, "p0 n2:met2")),
    pins={"PHI_B": 0, "PHI": 1, "P_B": 4, "P": 5},             # met2 track of each control

x follows from the column index (the contacted gate pitch, 420 nm, from
`grid.RULES`), y from the template (`grid.diff_rows`, `grid.LEVELS`), the width in
sites from what is drawn; every contact, strap and li1-to-met2 stack is drawn
from it. A route's contact drops to it in its column on li1 or met1, or, marked
`:met2`, is stacked where it stands and rises on met2 up its column to the route:
the NAND's S and YB leave their n contacts that way, since A's gate contact lies
210 nm from each and needs a met1 window for the router (pin access). Before any
geometry, a description is refused, naming the column, when its rows do not align
or alternate, its transistors differ from the hand schematic (count, kind, gate,
channel nets, W), a diffusion contact lands on a supply, a net sits in two columns
that nothing joins, two routes overlap on one track, gate contacts come closer than
poly.2, or a met2 drop comes closer than m2.2 to a met2 pin or another drop.

Cells are drawn with gdstk and a small grid-and-template module of our own
(`lasplit/layout/grid.py`: placement sites, named tracks, helpers that refuse an
off-grid point), in laygo2's spirit. laygo2 itself is not used: tried
here (0.6.9), its GDS export ignores the scale (cells come out 1000 times too
large), drops labels, paths and mirroring, its routing grid has one layer per
direction so the hd li1 tracks cannot hold diffusion contacts, it truncates
wire half-widths off the 5 nm grid, and it is in maintenance mode.

## What is signed off

| gate | tool, what must hold |
|---|---|
| template | the GDS keeps the hd contract: rails, wells, implants, pins on their layers and tracks; VPWR on the top rail and VGND on the bottom, VPB in the nwell and VNB below it; nothing but the template's own bands touches or crosses the cell edge |
| stick rows | the rows against the hand schematic (count, kind, gate, channel nets, W), each refusal with a case just past and one just inside; the same description gives the same bytes |
| DRC | Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid): zero on the cell between kit tap cells, in a 3 x 2 array (second row flipped) with kit inv_1 on each side, and in a mixed array where every lasplit cell abuts the others and their kit counterparts both ways |
| LVS | Magic extraction against the hand schematic, netgen: unique match, no property, black-box or port errors; and the row kit tap / cell / kit tap against its schematic, so each rail is known by what the taps tie it to (the well it biases), not by its name, and the schematic's port order is seen (the row's schematic has the cell by position in the cell description's port order, which the Verilog model takes, and its signal ports are the row's: a .subckt line with two ports swapped fails); W and L just inside netgen's 1 % pass and just past it fail, each device kind and side |
| extracted simulation | ngspice on the extracted netlist (C, and R where extresist works), tt and ss, 20 ns ramps: Y at the end of each flat top equals the Verilog model run in Icarus on the same stimulus, full swing |
| rule audit | `lasplit rules` (S energy, Q stranded energy, H power in a flat top): no spark, squelch or fight on the good cell at 20 and 200 ns, tt and ss; planted faults (restore skipped, early hand-back, static and weak fights), each a patch of tests/patches applied to a copy of the bench's stimulus file, raise them |
| split network | at tt, ss and ff: no static path from PHI to PHI_B for any input state (below the spec's event_i; inputs resting at vdd/2 exceed it), no inner node of F floating at the end of a split flat top (every FET on it below threshold); the NAND without its hold pfet (a patch of tests/patches that cuts it from a copy of the extracted netlist) must raise a squelch, or UNMET.md holds its measured S and Q; the committed report of what it buys (reports/), which the datasheet shows, equals the run's |
| latch proof | `scrl_tgl_1` on its extracted netlist at tt, ss and ff, 20 and 200 ns (`tests/test_latch.py`): a 1 and a 0 passed forward, held with both gates off, taken over and returned to vdd/2 by the reverse path; Y within the spec's bands at every read; at each gate's turn-on the two sides within the spec's event_v; the rule audit of the same runs without a spark, squelch or fight. Planted faults (F and R swapped; F with F_B swapped), each a patch of a copy of the netlist, fail the levels, the turn-on and the audit |
| latch timing | the latch's Liberty against its own independent bench (`tests/benches/latch_liberty_bench.py`) for every entry type at every corner, damaged libraries caught; OpenSTA on an SCRL stage -> latch -> SCRL stage path against the tables and an independent ngspice simulation of the path (`tests/test_latch_sta.py`; what it misses is in `UNMET.md`); the Verilog model over the latch's cycle in Icarus |
| energy | the spec's sweep 2 ns to 1 us, every source, the kit counterpart on the same load and data in the same run; fitted exponent within the stated tolerance; the ratio of scrl_inv_1 to inv_1 at the spec's goal ramps met, or a row of `UNMET.md` |
| Liberty | OpenSTA reads every corner without a warning and reports the table's numbers (delays, slews, setup and hold checks); committed = regenerated (every delay, transition, energy, capacitance and leakage in full; each setup and hold simulated at its committed value -/+ the tolerance, the full search where the crossing lies outside); at every corner the first and last index point of every table, pin capacitance and leakage against independent benches; the function against a truth-table simulation of the extracted cell (neutral and released states too), the area against the GDS, each pg_pin's type against what it connects to; the kit's attributes (related_bias_pin, power_down_function, cell_footprint, max_transition, dont_use) |
| pin access | OpenROAD's own `pin_access` (the flow's step before global route) on the LEF over the kit's tech LEF: every input and output pin holds an access point in each orientation and met1 offset a row can give the cell; boxed-in pins fail by name; a met1 frame at exactly m1.2 around the router's pad (L1M1_PR) passes and 5 nm closer fails |
| LEF, XOR | LEF = regenerated; pins on their layer inside their shapes, the rails on their template bands, every pin and obstruction inside SIZE but the template's bands, every li1, met1 and met2 shape of the GDS under a pin or an obstruction; no kit cell equal in any orientation |
| block | `scrl_pipe2` (scrl_nand2_1 at the entry, three scrl_inv_1: OUT = IN & IN2; the latch scrl_tgl_1 holds OUT on HOLD) placed and routed by OpenROAD-flow-scripts: every power-clock, pass-gate and latch-gate net from its port to cell pins with nothing between, every port on the left edge; DRC zero in both tools on the merged GDS, LVS unique (every cell's schematic a leaf), OpenSTA with the block SDC at tt/ss/ff with their RC corners, setup and hold (a reverse gate's split launches no data: no hold path from its clocks), OUT into the open latch with time borrowed against F3's closing edge; each SCRL node goes back to vdd/2 only after everything reading it has finished, and each of the latch's gates turns with no voltage across it and closes while its input holds still (`node_holds`, from the SDC's waveforms) |
| user flow | `lib/lasplit.mk` in a user's ORFS design (`tests/cases/user_design`: RTL flops and a clock beside two SCRL stages, the power-clocks as SDC clocks) from stock synthesis to detailed route: no cell on any power-clock or pass-gate net, nothing added to an SCRL node (`--check`), the kit side still buffered and clocked; each hook beside the flow step without it (port buffers, CTS stopping on a power-clock); the platform PDN's smallest core |
| synthesis | Yosys `check -assert` takes a forward and reverse pair of every cell from the Liberty and from the models (each define), ORFS's own `make synth` too; Y as an output fails it; abc maps RTL to kit cells only |
| Verilog | `verilator --lint-only -Wall` clean on every model (FUNCTIONAL, with and without power pins); the kit's guard, nettype and pin order; Icarus runs the same truth table in every variant |
| README | every `sh` block of this page as written, in a copy of the clone with an empty HOME and no venv on PATH (`make` and `make test` as `make -n`: CI runs `make test` itself) |

Figures are in `datasheets/`; what the spec asks and the project does not yet
meet is in `UNMET.md`. `make bench` reports how long each step takes.

## Tree

    lasplit/        cli, spec (embedded copy of the spec), tech, roles; layout/ (grid,
                    template check, stick rows, testbeds); cells/ (the registry, the
                    Cell description, logic functions, one module a cell); sim/
                    (sequence, benches, energy fit, rules audit, characterizer); views/ (LEF, Liberty, Verilog, datasheet,
                    pictures, power);
                    signoff/ (DRC, extraction, LVS, pin access, XOR, block)
    schematics/     hand-written CDL, one a cell
    lib/            committed LEF, Liberty per corner, Verilog models, lasplit.mk (the
                    ORFS fragment)
    datasheets/     one page a cell, with its pictures
    reports/        what a device of a cell buys, measured by the test run each names
                    (the datasheet's section of it)
    block/          the routed block: Verilog, SDC, flow config; the fragment's hooks;
                    README.md: the block and its clocking scheme
    tests/          the gates; tests/cases (the inputs the project writes); tests/patches
                    (deliberate test bugs: each a patch a test applies to a copy)
    scripts/        benchmark (speed report), UNMET printer
