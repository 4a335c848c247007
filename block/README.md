# scrl_pipe2 and its clocking scheme: 6 phases, 12 ticks

`scrl_pipe2` is a two-stage forward SCRL pipeline with its reverse gates (the
pipeline of S. G. Younis, *Asymptotically Zero Energy Computing Using Split-Level
Charge Recovery Logic* (MIT PhD thesis, 1994), sec. 4.3, Fig. 4.3) and the SCRL
bidirectional latch that holds its output, placed and routed by
OpenROAD-flow-scripts (`make block`):

    F1: NAND(IN, IN2) -> n1   scrl_nand2_1, rails PHI1, pass gate on while P1 is high
    F2: n1 -> OUT             scrl_inv_1,   rails PHI2, pass gate on while P2 is high
    R1: OUT -> n1             scrl_inv_1 = F2^-1, rails PSI2, pass gate on while P1 is low
    R2: RIN -> OUT            scrl_inv_1 = F3^-1 of a next stage, rails PSI3, pass gate on while P2 is low
    L3: OUT -> HOLD           scrl_tgl_1: forward gate (F3, F3_B) joins AF = OUT to its held
                              node Y = HOLD; reverse gate (R3, R3_B) joins AR = RHOLD, the
                              restore of HOLD by a stage outside, to it

| file | what |
|---|---|
| `scrl_pipe2.v` | the netlist, written by hand and placed as written |
| `scrl_pipe2.sdc` | the sign-off SDC (OpenSTA), generated from the spec's `[block]` and this scheme: `python3 -m lasplit.signoff.block --write` |
| `corners.tcl` | corner, RC rules and kit Liberty of each sign-off corner, generated likewise |
| `flow.sdc` | the SDC the flow reads: no clock (no clock tree on a power-clock) |
| `config.mk`, `*.tcl` | the flow's settings and the hooks of `lib/lasplit.mk` |

Every power-clock, pass-gate and latch control is a port of the block, each on a pin
of its own. This page says how they move: the scheme the SDC is written from (`SCHEME` in `lasplit/signoff/block.py`).
The tables between the markers below are written by `--write` from `SCHEME` and the
spec; a test holds this page equal to them.

## The scheme

One tick is one linear ramp (the spec's `[block] ramp_ns`, 2 ns); a cycle is
`ticks_per_cycle` (12) ticks, and a ring of `stages` (6) stages, k = 1 to 6, runs
on it with stage k's split at tick d (k - 1), d = 12 / 6 = 2 ticks apart.

- **PHIk** (with PHIk_B) are the rails of the forward gate F_k, which drives node n_k.
- **PSIk** (with PSIk_B) are the rails of the reverse gate R_(k-1) = F_k^-1, which
  restores n_(k-1): it reads n_k, as F_k reads n_(k-1). PSIk splits one tick after PHIk.
- **Pk** high: F_k's pass gate conducts; R_k's pass gate takes the complement
  (P_B on its nfet, P on its pfet), so one swing of Pk hands n_k from one gate to the other.
- **Fk**, **Rk** (with Fk_B, Rk_B) are the gates of the latch L_k, whose forward data AF
  is n_(k-1): Fk high, its forward transmission gate joins AF to the held node Y; Rk
  high, its reverse one joins the reverse data AR to Y. In this block L3 (F3, R3).

<!-- scheme_table: written by lasplit.signoff.block.scheme_table() -->
```text
tick    0  1  2  3  4  5  6  7  8  9 10 11
PHI1    /  S  S  S  S  \  .  .  .  .  .  .
PSI1    .  /  S  S  S  S  \  .  .  .  .  .
PHI2    .  .  /  S  S  S  S  \  .  .  .  .
PSI2    .  .  .  /  S  S  S  S  \  .  .  .
PHI3    .  .  .  .  /  S  S  S  S  \  .  .
PSI3    .  .  .  .  .  /  S  S  S  S  \  .
PHI4    .  .  .  .  .  .  /  S  S  S  S  \
PSI4    \  .  .  .  .  .  .  /  S  S  S  S
PHI5    S  \  .  .  .  .  .  .  /  S  S  S
PSI5    S  S  \  .  .  .  .  .  .  /  S  S
PHI6    S  S  S  \  .  .  .  .  .  .  /  S
PSI6    S  S  S  S  \  .  .  .  .  .  .  /
P1      H  H  H  H  \  L  L  L  L  L  /  H
P2      /  H  H  H  H  H  \  L  L  L  L  L
P3      L  L  /  H  H  H  H  H  \  L  L  L
P4      L  L  L  L  /  H  H  H  H  H  \  L
P5      \  L  L  L  L  L  /  H  H  H  H  H
P6      H  H  \  L  L  L  L  L  /  H  H  H
F3      L  /  H  H  \  L  L  L  L  L  L  L
R3      H  \  L  L  L  L  L  /  H  H  H  H

/ ramp up (a split, or P, F, R rising)   \ ramp down   S split   . neutral (vdd/2)
H, L  P high (F_k's pass gate on), low; F, R high (the latch's forward, reverse gate on), low
```
<!-- end scheme_table -->

Every rail pair is the same trapezoid: split in one tick, flat for 4, merge in one,
at rest for 6; each one tick after the one above it (PHI1, PSI1, PHI2, ..., PSI6).
Pk is high for 5 ticks and low for 5, so P4, P5 and P6 are the complements of P1, P2
and P3.

## The rules it follows

Two rules of the thesis's gate and pipeline (Younis, *Asymptotically Zero Energy
Computing...*, sec. 4.2 and 4.3) set the order of events at each node:

1. A gate's inputs hold their levels while its rails are split: F_(k+1) and R_(k-1)
   read n_k from their split to their merge, so n_k takes its level before either
   splits and goes back to vdd/2 only after both have merged.
2. A node changes hands only when both its gates drive the same level: R_k splits
   (from n_(k+1), so after F_(k+1)) before Pk falls, and F_k merges only after that
   hand-off; R_k then holds n_k and returns it to vdd/2 at its own merge, after which
   Pk rises, before F_k splits on the next item.

Node n_k in one cycle, ticks after F_k's split (written from `SCHEME`):

<!-- events_table: written by lasplit.signoff.block.events_table() -->
| tick | event |
|---|---|
| 0 | F_k splits (PHIk): n_k takes its level |
| 1 | R_(k-1) splits (PSIk): reads n_k |
| 2 | F_(k+1) splits (PHI(k+1)): reads n_k |
| 3 | R_k splits (PSI(k+1)): drives the level n_k holds |
| 4 | hand-off: Pk falls, n_k passes from F_k to R_k |
| 5 | F_k merges (PHIk) |
| 6 | R_(k-1) merges (PSIk): done reading n_k |
| 7 | F_(k+1) merges (PHI(k+1)): done reading n_k |
| 8 | R_k merges (PSI(k+1)): n_k back to vdd/2 |
| 10 | Pk rises: F_k's pass gate on, R_k's off |
| 12 | F_k splits on the next item |
<!-- end events_table -->

**The cycle: 2d + 6 ticks at least.** With stages d ticks apart and one event a tick,
F_k splits at 0, F_(k+1) at d, R_k at d + 1; the hand-off comes at d + 2 at the
earliest and F_k merges at d + 3, so a rail pair stays split for d + 2 ticks. Every
pair being the same trapezoid, F_(k+1) merges at 2d + 3, R_k at 2d + 4, Pk rises at
2d + 5 and F_k can split again at 2d + 6. Here d = 2: at least 10 ticks; the scheme
takes 12, with a tick to spare before and after Pk rises.

**Why 6 phases close a ring of 6.** In a ring of N stages, stage k + N is stage k
again: N d ticks must be a whole number of cycles C. The phases are the distinct
split ticks, p = C / d, and a ring closes when N is a multiple of p. With
C >= 2d + 6, p phases need (p - 2) d >= 6. For N = 6, p is 1, 2, 3 or 6: p <= 2
cannot meet that, p = 3 needs d >= 6 (an 18-tick cycle), p = 6 needs d >= 2 (12
ticks): six phases give the shortest cycle, d = 2 and C = 12, and close loops of 6,
12, ... stages. A four-phase scheme (the thesis's, sec. 4.3, Fig. 4.4: phases counted
by the shortest feedback loop, sec. 4.4) needs d >= 3 under these rules and closes
loops of 4, 8, ... stages, never 6.

`lasplit.signoff.block.scheme_problems()` checks `SCHEME` against these rules (the
same trapezoid, the order above, the ring closing); the SDC is not written from a
scheme that breaks them.

## The latch L3

The bidirectional latch holds OUT on HOLD past OUT's own return to vdd/2. It follows
the cycle it was characterized on (lasplit.sim.latch): F turns on while AF (OUT) and
Y (HOLD) both rest at vdd/2, OUT ramps to its level and Y follows, F turns off while
OUT is still valid, OUT returns to vdd/2 while Y holds; AR (RHOLD) ramps to Y's level,
R turns on, AR returns to vdd/2 taking Y with it, R turns off. Its neighbours are
outside the block: a stage on PSI3's phase reads HOLD, and the stage restoring it, on
PHI4's phase (one tick later, as a reverse gate splits one tick after the gate it
inverts), drives RHOLD. L3 in one cycle, ticks after F2's split (OUT valid), and in
the block's cycle (written from `SCHEME`):

<!-- latch_table: written by lasplit.signoff.block.latch_table() -->
| tick | block tick (L3) | event |
|---|---|---|
| 0 | 2 | F_(k-1) splits (PHI(k-1)): AF = n_(k-1) takes its level, Y with it through Fk |
| 2 | 4 | Fk falls: the forward gate closes on AF's level, Y held |
| 3 | 5 | the stage reading Y splits (PSIk's phase) (not the latch's) |
| 4 | 6 | AR takes Y's level (the stage restoring Y, PHI(k+1)'s phase) |
| 5 | 7 | Rk rises: the reverse gate opens, AR and Y at one level |
| 8 | 10 | R_(k-1) merges (PSIk): AF back to vdd/2, Y held |
| 8 | 10 | the stage reading Y merges (not the latch's) |
| 9 | 11 | AR back to vdd/2, Y with it through Rk |
| 11 | 1 | Rk falls: the reverse gate closes, Y at vdd/2 |
| 11 | 1 | Fk rises for the next item: AF and Y at vdd/2 |
| 12 | 2 | F_(k-1) splits on the next item: AF leaves vdd/2 (not the latch's) |
<!-- end latch_table -->

Why these ticks:

- **F3 opens in tick 1**, the last tick before OUT moves (tick 2): OUT has been at vdd/2
  since R2's merge (tick 10), HOLD since RHOLD's return (tick 11). Opening in tick 2 it
  would open while OUT already moves (refused).
- **F3 closes in tick 4**, two ticks after OUT took its level, before the stage reading
  HOLD splits (tick 5): that stage reads the held value. OUT goes back only in tick 10
  (R2's merge); F3 closing in that tick or later would close while OUT moves (refused).
  The two ticks leave OpenSTA's setup of AF against F3's closing edge its margin.
- **RHOLD rises in tick 6** (the restoring stage's split, after the reader's) and **R3
  opens in tick 7**, with RHOLD and HOLD at one level and F3 long closed.
- **OUT goes back in tick 10 while HOLD holds**; the reader of HOLD merges in tick 10,
  and **RHOLD returns in tick 11** taking HOLD with it through R3.
- **R3 closes in tick 1**, two ticks after RHOLD's return, in the tick F3 opens: the one
  tick two of the latch's events share. The Liberty's setup of AR's return against R's
  closing edge at 2 ns ramps is more than a ramp (the committed lib/lasplit_tt.lib and
  lasplit_ss.lib: 2.02 and 2.88 ns), so R3 cannot close in tick 0 (OpenSTA reports the
  violation at tt already), and it must be closed before OUT leaves vdd/2 in tick 2. F3
  opening while R3 closes is safe: OUT, RHOLD and HOLD all rest at vdd/2 then, as
  when the ring's entry latch turns one gate on before the other off (*A clocking
  scheme for SCRL pipelines and the 6-stage ring: measured here*, sec. "Rule Q with
  the gate's own edge, and the entry latch made quiet").

The latch's order is a rule of `scheme_problems()`: F opens after AF and Y are back
and before AF leaves vdd/2, closes after AF took its level and before it starts back,
and before R opens; R opens after AR took Y's level and before AR starts back, closes
after AR is back and before AF leaves again; Y is read while valid. A latch whose
gate opens across a voltage or closes while its input moves is refused.

## The SDC's clocks

`scrl_pipe2.sdc` defines a clock on every power-clock, pass-gate and latch-gate port,
each of period 12 ticks (24 ns), with its edges at the middle of its ramps (the
Liberty's delay points): edge time = (tick + 0.5) x 2 ns, a falling edge that would
come before the rising one taken a period later. PHIk and PSIk rise at their split and
fall at their merge; the _B clocks are their complements; Pk is high while F_k's pass
gate is on; F3 and R3 are high while the latch's forward and reverse gates are on.
Every port clock's transition is the ramp (2 ns), and so is every data input's
(`set_input_transition`: an SCRL level ramps like a rail). Three virtual clocks stand
for the neighbour stages: PHI0 (PHI6 of the ring, the stage before F1) launches IN and
IN2; PHI3 (the stage after F2) launches RIN and captures OUT; PHI4 (the stage
restoring HOLD) launches RHOLD, at its rise (RHOLD to HOLD's level) and at its fall
(`-clock_fall -add_delay`: its return, which the Liberty's setup and hold of AR
against R's closing edge are about). HOLD is read by a stage on PSI3's phase: its
output delay is on the port clock PSI3.

OpenSTA times the latch as the Liberty group describes it: a level-sensitive latch on
F3 (data AF, enable F). OUT arrives at AF while F3 is open: the path from F2 borrows
time from F3's opening edge, at most the pulse width less the setup of AF against
F3's closing edge; the report gives the borrowed time and that margin. The latch then
launches HOLD from the borrowed time (L3 -> HOLD, captured at PSI3's rise). RHOLD's
return is timed against R3's closing edge (a falling-edge check, the AR setup and
hold).

<!-- clock_table: written by lasplit.signoff.block.clock_table() -->
| SDC clock | ring signal | ramp up in tick | ramp down in tick | -waveform (ns) | drives |
|---|---|---|---|---|---|
| PHI1 | PHI1 | 0 | 5 | {1 11} | F1/PHI |
| PHI1_B | PHI1_B | 5 | 0 | {11 25} | F1/PHI_B |
| PHI2 | PHI2 | 2 | 7 | {5 15} | F2/PHI |
| PHI2_B | PHI2_B | 7 | 2 | {15 29} | F2/PHI_B |
| PSI2 | PSI2 | 3 | 8 | {7 17} | R1/PHI |
| PSI2_B | PSI2_B | 8 | 3 | {17 31} | R1/PHI_B |
| PSI3 | PSI3 | 5 | 10 | {11 21} | R2/PHI; captures HOLD |
| PSI3_B | PSI3_B | 10 | 5 | {21 35} | R2/PHI_B |
| P1 | P1 | 10 | 4 | {21 33} | F1/P, R1/P_B |
| P1_B | P1_B | 4 | 10 | {9 21} | F1/P_B, R1/P |
| P2 | P2 | 0 | 6 | {1 13} | F2/P, R2/P_B |
| P2_B | P2_B | 6 | 0 | {13 25} | F2/P_B, R2/P |
| F3 | F3 | 1 | 4 | {3 9} | L3/F |
| F3_B | F3_B | 4 | 1 | {9 27} | L3/F_B |
| R3 | R3 | 7 | 1 | {15 27} | L3/R |
| R3_B | R3_B | 1 | 7 | {3 15} | L3/R_B |
| PHI0 | PHI6 | 10 | 3 | {21 31} | virtual: launches IN, IN2 |
| PHI3 | PHI3 | 4 | 9 | {9 19} | virtual: launches RIN; captures OUT |
| PHI4 | PHI4 | 6 | 11 | {13 23} | virtual: launches RHOLD |
<!-- end clock_table -->

A reverse gate's split (PSIk rising) launches no new data: its pass gate is still off,
and after the hand-off it drives its node to the level the forward gate left. So the
SDC sets no hold path from PSI2 and PSI3. The hold such a gate gives, a node going
back to vdd/2 only after every gate reading it has merged (rule 1), has no arc in the
Liberty: `lasplit.signoff.block.node_holds()` checks it from these waveforms and the
netlist: n1, read by F2, starts back in the tick after F2's merge (ticks 7 and 8 of
node n_k above: nothing to spare); OUT, read by R1, a tick later than it needs; OUT,
read by the latch (until F3 has closed), five ticks later; OUT and HOLD, read outside
(by PHI3 and on PSI3's phase, from their output delays' clocks), as their readers
merge. HOLD stays until R3's turn: it goes back with RHOLD's return while R3 is open.
It checks each of the latch's turns too, each ramp whole: F3 fully open before OUT
leaves vdd/2 (nothing to spare) and after OUT and HOLD are back, OUT at its level
before F3 starts to close, F3 closed before R3 opens, RHOLD at HOLD's level before R3
opens (nothing to spare), R3 fully open before RHOLD starts back, RHOLD back before
R3 starts to close, R3 closed before OUT (nothing to spare) and RHOLD leave vdd/2
again.

The block is not the spec's `[block]` design (`scrl_ring6`, the 6-stage ring): it uses
that section's timing figures and two stages of its scheme.
