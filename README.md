# lasplit

Adiabatic standard cells for SkyWater SKY130 that abut `sky130_fd_sc_hd`:
split-level charge-recovery logic (SCRL, Younis 1994) now, static adiabatic
(S2LAL, 2LAL) later. A shuttle team drops an adiabatic pipeline into an ordinary
hd block: our cells sit in hd rows (2.72 um high, 0.46 um sites, met1 rails that
only bias the wells) beside the kit's tap cells, and take their power-clocks
(PHI, PHI_B) and pass-gate controls (P, P_B) on met2 tracks of their own.

This release holds two cells, each taken through every sign-off step (each step
is a test that fails on a miss, run on every registered cell):

| cell | function | sites | kit counterpart |
|---|---|---|---|
| `scrl_inv_1` | Y = !A (Younis 1994, Fig. 4.1) | 4 | `sky130_fd_sc_hd__inv_1` (3) |
| `scrl_nand2_1` | Y = !(A&B), with a hold pfet on the series node | 6 | `sky130_fd_sc_hd__nand2_1` (3) |

A cell is a short description in `lasplit/cells/CELL.py` (its roles, its function,
its kit counterpart, its transistor rows as stick columns) beside its hand-written
schematic `schematics/CELL.cdl`; the layout, the views, the benches and the tests
follow from it. `lasplit cells` lists the registry (`lasplit/cells/__init__.py`),
which the Makefile, the CLI, the tests and CI read.

## Set-up and the two commands

On a fresh machine of the project's kind (`chip`: Magic, netgen, KLayout,
ngspice, Icarus, OpenSTA, OpenROAD-flow-scripts and sky130A in `PDK_ROOT`):

    make          # set up (venv + pip), build and sign off the library, Liberty at
                  # every corner, energy sweep, datasheets, the routed block
    make test     # set up, then the whole test suite (what CI runs)

Both set up what they need (`.ci/install`: Debian packages if missing, a venv
in `.venv` with `pip install -e .[test]`). `make test` needs nothing beside the
clone: the project reads its own copy of the spec (`lasplit/data/lasplit.toml`);
CI (`.ci/run`) also checks, as a stage of its own, that this copy equals
`../shared/spec/lasplit.toml`. `make release` refuses while `UNMET.md` holds a
row.

## Everyday calls

    lasplit cells                                      # the registered cells
    lasplit build scrl_inv_1 scrl_nand2_1 --grid hd    # GDS + CDL into build/, LEF into lib/
    lasplit signoff scrl_nand2_1                       # DRC (Magic, KLayout), LVS, template, LEF, pin access, XOR
    lasplit sim scrl_inv_1 --corner tt --ramps 2n,20n,200n
    lasplit sim scrl_nand2_1 --corner tt,ss,ff --ramps 20n,200n --tag audit
    lasplit sim scrl_nand2_1 --corner tt --ramps 20n,200n --without XMPH   # without its hold pfet
    lasplit rules waves/scrl_inv_1_tt.raw              # spark, squelch and fight audit
    lasplit lib --corner tt                            # lib/lasplit_tt.lib and the Verilog model lib/CELL.v
    lasplit lib --corner tt,ss,ff --jobs 4             # several corners in one pool of 4 ngspice runs
    lasplit datasheet scrl_inv_1                       # datasheets/scrl_inv_1.md from lib/ and waves/
    make corners                                       # Liberty at tt, ss, ff: one lasplit lib, one pool
    make block                                         # the routed demonstration block
    python -m lasplit.signoff.block --lef A.lef,B.lef --gds A.gds,B.gds --liberty DIR   # other views

Bad input (an unknown cell, corner or kit, a malformed ramp list, a missing or
corrupt waveform, a missing tool) ends in one line `lasplit: error: ...` and
exit 2; views are written to a temporary file and renamed, so a failed run never
leaves a half-written LEF or Liberty over a good one.

## Conventions

- Models: `libs.tech/combined/sky130.lib.spice` everywhere (one model set; it
  loads several times faster than `libs.tech/ngspice` and gives other numbers).
- The SCRL cycle (`lasplit/sim/sequence.py`) is written once: 8 ticks of one
  ramp time T, one event a tick: the inputs take their values, the forward gate
  F splits its rails, the reverse gate R (its pass gate the complement) splits,
  F hands Y over to R by one swing of P, F merges, R merges and returns Y to
  vdd/2, P swings back, the inputs return to vdd/2.
- The reverse gate's wiring is written there too (`sequence.wiring`): R is an
  `scrl_inv_1` fed the complement of Y, the inverter's own A, or for a cell that
  is not invertible (the NAND) a source of its own, AR, as the next stage's
  inverse would in a pipeline (Younis 1994, 4.3). Data items come from each
  cell's function (`sequence.data`): every input state, the output alternating
  item by item (the NAND: 00, 11, 01, 11, 10, 11), so a period starts and ends
  in the same state; energy is per item over a whole period.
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
  import lasplit, reach the kit and write under the build folder). The Liberty
  is the same to the byte whatever runs it. `make bench` prints wall and CPU
  seconds per cell and corner and the projected CI minutes on 2 cores (24 min for
  the two cells). Measured: `make test` (1291 tests) takes 9 min on 8 cores and
  28 min on 2 (`taskset -c 0,1 make test`).
- Verilog model: 1'b0/1'b1 are the rails, 1'bx is the neutral level vdd/2, 1'bz
  a released output.
- Liberty: PHI is the clock pin; one arc from the PHI split edge to Y for each
  input state (`when` the state: cell_rise where Y rises, cell_fall where it
  falls), derived from the function (`lasplit/cells/logic.py`); each input's setup
  against PHI with the others at a state that makes Y depend on it. Delays run
  from the midpoint of each signal's own swing (75 % of vdd rising, 25 % falling,
  for split-level signals), slews 20-80 % of the own swing; the transition index
  is the ramp time (slew_derate_from_library 0.6). Energy is per data item from
  every source.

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
| LVS | Magic extraction against the hand schematic, netgen: unique match, no property, black-box or port errors; and the row kit tap / cell / kit tap against its schematic, so each rail is known by what the taps tie it to (the well it biases), not by its name |
| extracted simulation | ngspice on the extracted netlist (C, and R where extresist works), tt and ss, 20 ns ramps: Y at the end of each flat top equals the Verilog model run in Icarus on the same stimulus, full swing |
| rule audit | `lasplit rules` (S energy, Q stranded energy, H power in a flat top): no spark, squelch or fight on the good cell at 20 and 200 ns, tt and ss; planted faults (restore skipped, early hand-back, static and weak fights) raise them |
| split network | at tt, ss and ff: no static path from PHI to PHI_B for any input state (below the spec's event_i; inputs resting at vdd/2 exceed it), no inner node of F floating at the end of a split flat top (every FET on it below threshold); a cell without its optional device (the NAND without its hold pfet) must raise a squelch, or UNMET.md holds its measured S and Q |
| energy | the spec's sweep 2 ns to 1 us, every source, the kit counterpart on the same load and data in the same run; fitted exponent within the stated tolerance; the ratio of scrl_inv_1 to inv_1 at the spec's goal ramps met, or a row of `UNMET.md` |
| Liberty | OpenSTA reads every corner and reports the table's numbers; committed = regenerated; at every corner the first and last index point of every table, pin capacitance and leakage against independent benches; the function against a truth-table simulation of the extracted cell (neutral and released states too), the area against the GDS, each pg_pin's type against what it connects to |
| pin access | OpenROAD's own `pin_access` (the flow's step before global route) on the LEF over the kit's tech LEF: every input and output pin holds an access point in each orientation and met1 offset a row can give the cell; boxed-in pins fail by name; a met1 frame at exactly m1.2 around the router's pad (L1M1_PR) passes and 5 nm closer fails |
| LEF, XOR | LEF = regenerated; pins on their layer inside their shapes, the rails on their template bands, every pin and obstruction inside SIZE but the template's bands, every li1, met1 and met2 shape of the GDS under a pin or an obstruction; no kit cell equal in any orientation |
| block | `scrl_pipe2` (scrl_nand2_1 at the entry, three scrl_inv_1: OUT = IN & IN2) placed and routed by OpenROAD-flow-scripts: every power-clock and pass-gate net from its port to cell pins with nothing between, every port on the left edge; DRC zero in both tools on the merged GDS, LVS unique (every cell's schematic a leaf), OpenSTA with the block SDC at tt/ss/ff with their RC corners |

Figures are in `datasheets/`; what the spec asks and the project does not yet
meet is in `UNMET.md`. `make bench` reports how long each step takes.

## Tree

    lasplit/        cli, spec (embedded copy of the spec), tech, roles; layout/ (grid,
                    template check, stick rows, testbeds); cells/ (the registry, the
                    Cell description, logic functions, one module a cell); sim/
                    (sequence, benches, energy fit, rules audit, optional devices,
                    characterizer); views/ (LEF, Liberty, Verilog, datasheet);
                    signoff/ (DRC, extraction, LVS, pin access, XOR, block)
    schematics/     hand-written CDL, one a cell
    lib/            committed LEF, Liberty per corner, Verilog model
    datasheets/     one page a cell
    block/          the routed block: Verilog, SDC, flow config
    tests/          the gates; tests/cases (inputs we write), tests/fixtures
    scripts/        benchmark (speed report), UNMET printer
