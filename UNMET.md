# Figures not yet met

One row per figure that the spec or an issue asks for and the project does not
yet meet, with its measured value, and one row per cell, block and planted fault
that the project is to deliver and has not built, with what stands in the way: the
table is empty only when everything asked for is built and met. CI prints this
table; `make release` refuses while it holds a row. A row leaves only when the
figure is met or the thing is built and passes every gate, never by a looser
threshold. A cell row names the cell in backquotes after "cell"; tests/test_cells.py
holds that no such row names a registered cell (a cell leaves this table when it is
registered, and every gate runs on every registered cell).

| figure | target | measured | where |
|---|---|---|---|
| block scrl_ring6 (spec [block]: 6 stages, 16-bit sequence, seed 130) | routed, DRC/LVS clean, the sequence captured whole | not built: the routed block is scrl_pipe2 (scrl_nand2_1 and scrl_inv_1, 2 forward stages with their reverse gates, and the latch scrl_tgl_1 holding their output; the spec's SDC figures); the ring needs the entry latch closing its loop and the capture flop | block/, lasplit/signoff/block.py |
| cell `s2lal_buf_1` (first release): the six-transistor unlatched static adiabatic buffer (Frank et al., Reversible Computing with Fast, Fully Static, Fully Adiabatic CMOS, III.C) | built, registered and through every gate | not built: no static adiabatic family in lasplit/cells/family.py yet (its roles, cycle, bench, characterization and view modules) | lasplit/cells |
| cell `tspc_dff_1` (first release): the boundary flop that captures an SCRL node | built, registered and through every gate, with flop Liberty | not built: no conventional-flop family in lasplit/cells/family.py yet (a clock pin, a flop's setup and hold, its bench and views) | lasplit/cells |
| fault: scrl_ring6 with the entry latch's forward and reverse controls swapped (the ring's planted fault) | the ring fails to reproduce its input sequence | not built: the ring is not built (row above) | block/, tests/test_block.py |
| cell `scrl_inv_2` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_nand2_2` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_nor2_1` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_nor2_2` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_aoi21_1` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_aoi21_2` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_xor2_1` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cell `scrl_xor2_2` (next release: scrl_inv, scrl_nand2, scrl_nor2, scrl_aoi21, scrl_xor2 in _1 and _2 drives) | built, registered and through every gate | not built: the _1 drives of scrl_inv and scrl_nand2 are the only SCRL cells | lasplit/cells |
| cells: the inverse-function stages of each SCRL gate (next release; Younis, Asymptotically Zero Energy Computing Using Split-Level Charge Recovery Logic, sec. 4.3), each in _1 and _2 drives | built, registered and through every gate | not built: the reverse gate is today an scrl_inv_1 wired in the bench (lasplit.sim.sequence.wiring), no cell of its own | lasplit/cells |
| cells: the cross-coupled 2LAL buffer (next release; Frank, Adiabatic Circuits: A Tutorial Introduction, 2LAL), _1 and _2 | built, registered and through every gate | not built: no 2LAL family | lasplit/cells |
| cells: the latched S2LAL buffer (next release; Frank et al., Reversible Computing with Fast, Fully Static, Fully Adiabatic CMOS, III.D), _1 and _2 | built, registered and through every gate | not built: no S2LAL family | lasplit/cells |
| cells: a 2-level multiplying full adder in the style of the SCRL-1 8x8 multiplier (next release; Younis, Asymptotically Zero Energy Computing Using Split-Level Charge Recovery Logic, ch. 5), _1 and _2 | built, registered and through every gate | not built: no multi-level SCRL cell | lasplit/cells |
| cells: a single-phase pulsed latch (next release), _1 and _2 | built, registered and through every gate | not built | lasplit/cells |
| cell `tspc_dffr_1` (next release): the boundary flop with reset | built, registered and through every gate, with flop Liberty | not built: tspc_dff_1 comes first | lasplit/cells |
| scrl_nand2_1 without XMPH raises a squelch (the planted fault) | a rule S squelch or a rule Q event above the spec's limits at 20, 200 ns, tt/ss/ff | none; S with/without (aJ): tt 44.72/44.44, ss 48.14/34.8, ff 52.52/52.22; Q with/without (aJ): tt 9.152/88.11, ss 8.229/8.224, ff 10.57/103.4 | tests/test_optional.py, reports/scrl_nand2_1_without_XMPH.json, datasheets/scrl_nand2_1.md |
| scrl_nand2_1 weak fight A 35 % at ss read by rule H on F's clocks | a fight above 10 nW on PHI or PHI_B at 20, 200 ns (as scrl_inv_1's weak fights are read) | 2.76 nW at 20 ns, 5.2 nW at 200 ns: the fight's 57 nW is in the series nfet YB-S, which touches no power-clock; the fault is reported all the same (rule S sparks and rule H on R's PSI_B, 22 nW) | tests/test_rules.py |
| scrl_inv_1 Y neutral after the rest that starts a run (spec [levels], audit runs) | within 5 % of vdd/2 (spec [levels] neutral_band) at every read of the audit runs, 20 and 200 ns, tt/ss/ff | ff 20 ns: 0.752 V at boundary 1 (band 0.878-1.073 V): the DC rest (every source at vdd/2) leaves Y at 0.597 V by leakage, and the input's tick does not bring it back; every later read right, and 200 ns right | tests/test_optional.py |
| scrl_nand2_1 Y neutral after the rest that starts a run (spec [levels], audit runs) | within 5 % of vdd/2 (spec [levels] neutral_band) at every read of the audit runs, 20 and 200 ns, tt/ss/ff | ff 20 ns: 0.836 V at boundary 1 (band 0.878-1.073 V), as the inverter's; every later read right | tests/test_optional.py |
| OpenSTA against ngspice on the latch path: a stage's delay into the open latch (u1 scrl_inv_1 -> scrl_tgl_1 AF -> u2 scrl_inv_1, each stage with its reverse gate, 20 ns ticks, the committed Liberty of every corner) | OpenSTA's u1 PHI -> Y delay within the spec's resim_rel 5 % or resim_abs_ps 2 ps of an independent ngspice simulation of the path | tt rise u1_delay: OpenSTA 0.1578 ns, ngspice 0.1862 ns; tt fall u1_delay: OpenSTA 0.03296 ns, ngspice 0.0398 ns; ss rise u1_delay: OpenSTA 0.2383 ns, ngspice 0.2823 ns; ss fall u1_delay: OpenSTA 0.1009 ns, ngspice 0.1197 ns; ff rise u1_delay: OpenSTA 0.1141 ns, ngspice 0.1322 ns; ff fall u1_delay: OpenSTA 0.01652 ns, ngspice 0.0201 ns (14-18 % short): OpenSTA loads u1 with AF's pin capacitance (the latch's own node); through the open forward gate u1 also drives u2's input, which no Liberty attribute of AF can carry | tests/test_latch_sta.py, lasplit/sim/latch_characterize.py |
| OpenSTA against ngspice on the latch path: the latch's AF -> Y delay (the same path) | within resim_rel 5 % or resim_abs_ps 2 ps | tt rise latch_delay: OpenSTA 0.03831 ns, ngspice 0.036 ns; ff rise latch_delay: OpenSTA 0.02932 ns, ngspice 0.0258 ns (2.3 and 3.5 ps long; the other corners and edges within): the table is of a linear AF ramp at the load on Y, the path's AF is u1's own waveform | tests/test_latch_sta.py |
| OpenSTA against ngspice on the latch path: the latch's setup of AF against F's closing edge (the same path) | OpenSTA's library setup time within resim_rel 5 % or resim_abs_ps 2 ps of the simulated one (the latest F closing with Y at full swing) | tt rise latch_setup: OpenSTA 7.427 ns, ngspice 6.055 ns; tt fall latch_setup: OpenSTA 6.741 ns, ngspice 5.804 ns; ss rise latch_setup: OpenSTA 7.263 ns, ngspice 5.48 ns; ss fall latch_setup: OpenSTA 8.381 ns, ngspice 7.176 ns; ff rise latch_setup: OpenSTA 7.52 ns, ngspice 6.539 ns; ff fall latch_setup: OpenSTA 5.511 ns, ngspice 4.691 ns (15-33 % long, on the safe side): the Liberty's setups are at the reference load on Y (10 fF), the path's Y carries u2's input alone; a constraint indexed by Y's load needs a template the library header does not have | tests/test_latch_sta.py, lasplit/sim/latch_characterize.py |
