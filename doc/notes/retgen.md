# retgen: design notes

The retention generator (cells/retgen.spice) and its benches: benches/retention.sp (the rail
through a 2 ms sleep after a boosted entry, at the corner's trim code and at codes 0 and 15),
benches/ladder.sp (the 16 codes on VRET after a boosted entry), benches/loop.sp (phase margin,
loop opened at VFB), benches/startup.sp (entry 6 ms after the reference starts from zero
current) and benches/startup_ramp.sp (entry 6 ms after VDD ramps from 0 V with every node at
0 V); since 46a4980 each of them enters through the synthesised sequencer, and
benches/entry_stop.sp enters with the host's clock stopped (the section below). Every figure
here is from the schematic (transistors, the 256-cell array of
top/array16x16.spice as the load, estimated wire loads, nominal devices). Runs are
`signoff sim signoff/sram16x16.toml BENCH --corner C`, one ngspice thread each, on a shared
8-core machine whose load is given beside the wall times.

The first section below is the entry through the sequencer and the entry's undershoot;
attempt 4 after it is the generator as it stands. The sections after it record attempts 1
to 3 on the earlier generators, kept for their failures.

## Entry through the sequencer, the entry's undershoot, entry with the clock stopped

### The harness [RV-10]

retention, ladder, startup, startup_ramp and entry_stop drive retgen from the synthesised
sequencer (cell seq, build/seq/seq.spice: the kit's hd cells as transistors), as the macro
does: CLK at 2 MHz (the datasheet's entry clock, its fastest) through a
sky130_fd_sc_hd__clkbuf_16, RST_N, RET and TRIM through sky130_fd_sc_hd__buf_2 on the bench's
supply, pgate on PG_N (about 1 pF of header gate), the sixteen sense amplifiers' gates on SLEEP,
and the sequencer's TQ, RETEN, BOOST and BYP_N on the generator. RST_N rises, edges 1 to 8
count the wake (RDY at edge 8), edge 9 loads TRIM (the trim register resets to 15, so the hold
capacitor's divider moves SEL from tap 19 to the code with TQ), RET rises 0.25 us before edge
10, the entry edge, where BYP_N, RETEN and BOOST switch together (BYP_N and RETEN are one
flip-flop, off_q; BOOST another), and BOOST falls at the 24th edge after it, 12 us later. The
clock stops after the count (startup and startup_ramp also stop it between the TRIM load and
the entry, as a host may while active). The array's load is as before (one tile4x4 and 15 times
its current). The retention and ladder benches enter at 5.25 us; startup and startup_ramp at
6 ms as before.

The step: every bench bounds the step to 20 ns for 8 us from the entry edge by a train of PWL
corners (vbrk). With the 1 us bound alone the solver stepped over the rail's fall and its
undershoot: the old retention deck at tt printed vret_entry_min_mv 281.4 mV, and the same deck
with a 10 ns bound over its first 20 us reads 219.5 mV (direct ngspice run on a copy of the
signoff run deck, 13 s wall). With the sequencer's entry at tt (copies of the new retention
deck, first 20 us): 229.9 mV at a 10 ns global bound, 229.8 mV with corners every 10 ns, 229.9
mV every 20 ns, and 237.3 mV with the sequencer's clock edges alone (the new deck before the
corners were added, `retention --corner tt`, 293 s wall, 290 s CPU); trtol = 20 gave 229.8 mV
and bypass = 1 232.0 mV (neither taken). Those direct runs of copies are not signoff runs; four
of them (the 10 ns global bound and the first corner runs) ran ngspice without
num_threads = 1, so their CPU time is above their wall time.

So the old benches did not show the undershoot because of their step, not because of the
order of the edges: their order (bypass first, RETEN 0.1 us later, BOOST 0.2 us later) gives a
deeper dip (219.5 mV at tt) than the sequencer's one edge (229.9 mV). No change of rtl/seq.sv
is proposed for the undershoot: switching RETEN and BOOST a clock before BYP_N would only move
the fall, since the boost is established (BPB settled) about 0.4 us before the rail reaches its
code in either order.

Cost: a code of the ladder now takes 3 626 timepoints at tt, most of them at the sequencer's
34 clock periods and in the 8 us of corners, at about 20 ms a point with the sequencer's
transistors in the circuit (the old retention deck: 2 143 points a code, about 4 ms a point).
retention takes about 6 CPU-minutes a corner (23 s before), startup and
startup_ramp about 2.5 to 3.5 (21 to 31 s before), ladder 20 (35 s before; 1 199 s CPU at tt),
entry_stop about 2. The ladder is past the few CPU-minutes a block bench should take; a tran
step of 0.1 us in place of 50 ns changed nothing (3 626 against 3 627 points a code, two codes
at tt). Open (see "Left open", below).

### The entry's undershoot in the block benches [OP-1, RV-10]

With the macro's entry and a step bounded through it, the block benches show what the macro
showed. The rail goes more than half a step under its code after the bypass opens at every
corner where the boosted pull-down is strong, and under code less one step, for 27 to 156 ns,
at tt, ss_cold and sf_hot (the retention bench's trim code and code 0, the start-up benches);
at ff_hot and fs_hot it stays above the floor but 0.4 to 0.8 step under the code (startup_ramp
at ff_hot 3.4 mV under its floor). Code 15 dips 0.48 to 0.85 step. Figures: the table "retention" below
(vret_entry_min_mv against floor_mv, entry_dip_steps the distance under the code in steps, the
architecture's limit 0.5), ladder's entry_min_mv (the least over the 16 codes of the entry
minimum less its floor: -10.1 mV at tt, code 3, where codes 0 to 7 lie 4.4 to 10.1 mV under
their floors and codes 8 to 15 0.4 to 11.6 mV above; -25.6 mV at ss_cold, -14.7 mV at
sf_hot), and startup's and startup_ramp's vret_min_mv. The pattern bench
(the whole macro, its own first entry, the generator before ac2b29b) read 225.3, 232.2 and
326.7 mV at tt, ss_cold and sf_hot; retention at the trim code now reads 229.9 (tt), 233.0 (ss_cold), 272.7 (ff_hot), 320.3 (sf_hot), 307.5 (fs_hot) mV
against floors of 240.0, 256.7, 260.0, 330.0 and 293.3 mV.

How it happens (tt, trim code 3, a copy of the retention deck with currents and inner nodes
saved, 20 ns corners): with VFB at VDD the pair steers the whole boosted tail into D2, so from
the entry edge the pull-down sinks about 1.2 uA (the generator draws 0.78 to 0.88 uA from VDD
with the header off) and the rail, about 1.1 pF of array (1.17 uA from the array at 1.07 V/us) and the
generator's own nodes, falls at 1.1 to 1.8 V/us once the boost has come in (BPB falls from
0.99 to 0.29 V over the first 1.25 us). D1 stays at 66 mV and the header's gate H at 0.73 V
until the rail nears the tap; then D1 rises to 0.44 V and H falls to 0.31 V in about 140 ns
(6.86 to 7.00 us), while D2 must fall too before the pull-down lets go: the rail reaches
229.9 mV at 6.97 us, overshoots to 322 mV at 7.07 us and settles to 305 mV by the boost's end.
The dip is the pull-down's current times that turnaround over C(VRET); the turnaround is set by
the swings of D1, H and D2 on their own capacitance at currents that scale with the tail, so to
first order the dip does not depend on the boost's size, only on the ratio of those node
capacitances (times the mirror ratios) to C(VRET).

### Attempts on the undershoot

1. 1 pF of MIM on VRET (one 22 x 22 um plate; scratch copy of the cell, short copies of the
   retention deck: the trim code, 40 us, 20 ns corners over 6 us). ss_cold: minimum 278.9 mV
   against 293.3 mV, 0.39 step under (83 s wall, 82 s CPU); sf_hot: 321.7 mV against
   366.7 mV, 1.23 steps under, and the rail sat about a step low through the boost and came
   within a step only 34.7 us after the entry edge (93 s, 92 s CPU). Not taken.
2. 2 pF (two plates; committed as 872146d). The same short runs: no undershoot at any corner,
   the minimum after the entry being the level at the boost's end (tt 305.0 mV, ss_cold 305.6,
   ff_hot 335.9, sf_hot 378.0, fs_hot 356.0 mV; within a step 3.16, 5.74, 2.21, 4.46, 4.17 us
   after the entry edge; 69 to 104 s CPU each; 3 pF at ss_cold: 305.8 mV and 7.28 us, not run
   further). The benches at 872146d (`signoff sim ... --corner C`):
   startup tt 3.40 us (vret_min 302.0 mV, 157 s wall, 156 s CPU), ss_cold 6.34 us (307.0 mV,
   200 s), sf_hot 4.54 us (152 s); loop tt 84.8 deg (26 s), ss_cold 85.8 deg (33 s); ladder tt
   met, 189.5 / 37.3 / 40.4 mV (lowest / least / largest step), every code's entry minimum 48.9
   mV or more above its floor (1 201 s wall, 1 199 s CPU); retention tt 0.89 step (code 0: the
   release from the boost slower on the larger rail, its worst point at the start of the judged
   window; 349 s), and **ss_cold 3.70 steps, missed**: at code 15 the rail was at 931 mV as the
   boost ended (6.4 steps above its code) and still 3.7 steps high 10 us later (383 s). At
   code 15, 1.1 V the boosted tail leaves saturation (signoff/pending
   input-range-code15-boosted), so the pull-down sinks only about 5 x 16.5 nA, which moves
   3.1 pF by the 0.4 V of that fall in about 15 us, longer than the 12 us boost. Taken out
   again (5fa04c2); the remaining runs of attempt 2 (retention and loop at sf_hot, all at
   ff_hot and fs_hot, ladder beyond tt) were stopped.
3. Not made. No circuit change could be shown at five corners before the deadline (a ladder
   run through the sequencer takes 20 CPU-minutes). The next attempt: the rail capacitor of
   attempt 2 together with the architecture's nMOS input pair for codes 8 to 15, which gives
   code 15 its boosted tail back (the cause of attempt 2's failure); the other way is a smaller
   turnaround swing (D1 and H held nearer their retention levels while VFB is at VDD), which
   leaves code 15's fall as it is.

No attempt kept: cells/retgen.spice is as at ac2b29b, and signoff/pending entry-undershoot
stays open with the block benches' figures.

### Old against new, at every corner

"old" is each bench's deck at ac2b29b (the bypass, RETEN and BOOST from buffered sources 0.1 us
apart, TQ static from the operating point, a 1 us step bound); "new" the deck at 46a4980
(through the sequencer, 20 ns corners through the entry). Both on the generator of ac2b29b
(the cell is the same at 5fa04c2), schematic, `signoff sim signoff/sram16x16.toml BENCH
--corner C`, one ngspice thread, on the shared machine (load 6 to 8 of 8 cores); CPU s is each
run's user time. A dash is a run not made.

What moved, and why:
- The entry minimum (retention vret_entry_min_mv, startup and startup_ramp vret_min_mv): 8 to
  64 mV lower in the new decks; the old decks stepped over the dip (above).
- rail_err_steps at code 0 (tt 0.69 to 0.86, ff_hot 0.63 to 0.82, sf_hot 0.61 to 0.69, and
  fs_hot 0.92 to 1.0016, over the row's limit of 1, with the hold of ac2b29b) and the ladder's lowest code (tt 182.6
  to 189.4 mV): TRIM is now loaded by the sequencer 0.5 us before the entry, from its reset
  code 15, and the hold capacitor's divider leaves SEL 7.3 mV (tt) and 6.6 mV (fs_hot) above
  code 0 as the trim register switches (sel_err_mv_c0), which the old decks, with TQ static
  from the operating point, did not see; the release from the boost starts from a rail that
  many mV higher. That was the hold of ac2b29b (43 fF units, 1.3 pF), whose divider fell
  about 1% short of a 15-code move (SEL's own tree and pair capacitance against 1.3 pF). With
  the hold at 4.9 pF (08edd28) the share is a quarter: at fs_hot SEL sits 1.8 mV above code 0
  at the entry edge and retention_rail is 0.962 step (code 0; the trim code 0.554, code 15
  0.295), at tt 0.733 (`retention --corner fs_hot,tt` at 08edd28's cell with this deck, 325 s
  wall for the two). At ss_cold code 0 sits nearer its code (0.79 to 0.65).
- startup_ramp's sel_err_mv: TQ moves from 15 to the code at 24.25 us, 20 us after the ramp,
  where the old deck had TQ at its code from the ramp.
- The currents (i_gen_na) and the reference (g3_entry_mv) are the same to 0.2 %.

#### retention (old / new)

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| rail_err_steps | 0.689 / 0.862 | 0.792 / 0.653 | 0.633 / 0.817 | 0.613 / 0.687 | 0.917 / 1 |
| rail_err_steps_tc | 0.532 / 0.637 | 0.663 / 0.48 | 0.535 / 0.654 | 0.178 / 0.266 | 0.521 / 0.597 |
| rail_err_steps_c0 | 0.689 / 0.862 | 0.792 / 0.653 | 0.633 / 0.817 | 0.613 / 0.687 | 0.917 / 1 |
| rail_err_steps_c15 | 0.267 / 0.269 | 0.0418 / 0.0405 | 0.255 / 0.267 | 0.541 / 0.541 | 0.288 / 0.296 |
| vret_entry_min_mv_tc | 281.4 / 229.9 | 276.4 / 233.0 | 307.2 / 272.7 | 351.2 / 320.3 | 338.9 / 307.5 |
| vret_entry_min_mv_c0 | 163.1 / 115.6 | 109.6 / 93.8 | 196.7 / 139.6 | 139.7 / 100.8 | 168.6 / 131.3 |
| vret_entry_min_mv_c15 | 752.8 / 731.6 | 673.4 / 665.3 | 827.3 / 802.6 | 680.2 / 670.2 | 700.8 / 673.3 |
| floor_mv_tc | 240.0 / 240.0 | 256.7 / 256.7 | 260.0 / 260.0 | 330.0 / 330.0 | 293.3 / 293.3 |
| vret_end_mv_tc | 299.3 / 302.4 | 312.8 / 305.8 | 319.5 / 319.5 | 360.4 / 363.5 | 342.0 / 342.0 |
| i_gen_na | 8.04 / 8.04 | 6.74 / 6.73 | 12.2 / 12.2 | 6.35 / 6.36 | 20.7 / 20.7 |
| CPU s | 23 / 293 | 24 / 364 | 21 / 338 | 22 / 289 | 23 / 351 |

#### ladder (old / new)

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| lowest_mv | 182.6 / 189.4 | 170.9 / 165.7 | 194.6 / 195.0 | 159.5 / 161.4 | 170.6 / - |
| step_min_mv | 38.7 / 37.3 | 34.1 / 34.7 | 41.8 / 41.6 | 31.5 / 31.3 | 32.4 / - |
| step_max_mv | 40.3 / 40.5 | 37.6 / 36.5 | 43.2 / 43.3 | 35.6 / 35.6 | 37.0 / - |
| settle_max_us | 18.2 / 18.5 | 22.6 / 22.4 | 34.8 / 64.4 | 72.7 / 73.7 | 44.7 / - |
| drift_max_mv | 0.625 / 0.592 | 0.784 / 0.787 | 1.09 / 2.18 | 2.05 / 2.07 | 1.14 / - |
| tail_headroom15_boost_mv | -43.4 / -43.4 | -93.5 / -93.3 | 121.6 / 121.6 | -74.5 / -74.5 | 145.8 / - |
| pair_headroom0_mv | 146.8 / 152.5 | 187.9 / 183.6 | 99.0 / 99.3 | 246.1 / 247.9 | -50.8 / - |
| CPU s | 35 / 1199 | 40 / 1268 | 26 / 1125 | 27 / 1353 | 34 / - |

#### startup (old / new)

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| t_settle_us | 2.06 / 2.09 | 3.45 / 3.62 | 1.36 / 1.23 | 2.69 / 2.63 | 2.64 / 2.42 |
| vret_min_mv | 273.3 / 222.4 | 283.7 / 230.0 | 318.0 / 262.6 | 362.6 / 320.3 | 335.1 / 299.7 |
| floor_mv | 240.0 / 240.0 | 256.7 / 256.7 | 260.0 / 260.0 | 330.0 / 330.0 | 293.3 / 293.3 |
| vret_end_mv | 299.4 / 302.0 | 313.1 / 307.7 | 320.6 / 320.6 | 362.8 / 366.3 | 343.2 / 343.2 |
| i_gen_na | 9.1 / 9.11 | 7.82 / 7.82 | 13.2 / 13.2 | 7.14 / 7.15 | 22.0 / 22.0 |
| g3_entry_mv | 393.1 / 393.1 | 447.8 / 447.8 | 315.1 / 315.1 | 278.5 / 278.5 | 402.1 / 402.1 |
| CPU s | 21 / 177 | 31 / 195 | 29 / 186 | 28 / 172 | 29 / 189 |

#### startup_ramp (old / new)

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| t_settle_us | 2.1 / 1.98 | 3.46 / 3.59 | 1.35 / 1.27 | 2.72 / 2.59 | 2.69 / 2.37 |
| sel_err_mv | -3.48 / -6.69 | 2.48 / -2.67 | -0.0394 / -0.0394 | -5.4 / -8.45 | -0.0164 / -0.0164 |
| vret_min_mv | 273.7 / 209.6 | 281.7 / 222.7 | 319.0 / 256.6 | 366.1 / 312.8 | 336.8 / 295.9 |
| floor_mv | 240.0 / 240.0 | 256.7 / 256.7 | 260.0 / 260.0 | 330.0 / 330.0 | 293.3 / 293.3 |
| vret_end_mv | 296.1 / 292.9 | 310.9 / 305.9 | 320.6 / 320.6 | 366.2 / 363.3 | 343.2 / 343.2 |
| i_gen_na | 9.1 / 9.1 | 7.82 / 7.82 | 13.2 / 13.2 | 7.14 / 7.15 | 22.0 / 22.0 |
| g3_entry_mv | 393.1 / 393.1 | 447.8 / 447.8 | 315.1 / 315.1 | 278.5 / 278.5 | 402.1 / 402.1 |
| CPU s | 31 / 159 | 27 / 185 | 26 / 193 | 30 / 210 | 21 / 189 |

### Entry with the clock stopped [RV-9]

benches/entry_stop.sp: the same harness at the corner's trim code, the array's load holding
its checkerboard; after the entry edge and two more clocks the host stops CLK low for 200 us
(6.5 to 206.75 us), then edges 13 to 34 finish the count (BOOST falls at 217.25 us, 212 us
after the entry edge), two more edges, and 100 us of retention. The generator's current is
read under gear in two 50 us windows of the stop (106.5 to 156.5 us and 156.5 to 206.5 us);
the rail's extremes while stopped from 10 us after the entry edge to the restart;
bit_margin_mv is the least (Q - QB) in the checkerboard's sense over the tile's 16 cells
(each standing for its place in all 16 tiles) from the entry edge to the end. Row
entry_stopped_clock (project's own): bit_margin_mv at least 0, every corner. Runs
`signoff sim signoff/sram16x16.toml entry_stop --corner C` at cba9dfa, schematic, generator of
ac2b29b.

| corner | i_stop_na (two windows) | agree (%) | flips | rail while stopped (mV) | floor / ceiling (mV) | entry min (mV) | rail_err_steps after | bit_margin_mv | wall (CPU) s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1560.4 / 1560.4 | 0.0003 | 0 | 304.7 to 305.0 | 240.0 / 320.0 | 229.9 | 0.63 | 303.2 | 115 (113) |
| ss_cold | 750.8 / 750.8 | 0.0016 | 0 | 305.0 to 305.5 | 256.7 / 330.0 | 233.0 | 0.38 | 306.0 | 135 (133) |
| ff_hot | 2500.4 / 2500.5 | 0.0029 | 0 | 331.3 to 336.0 | 260.0 / 346.7 | 272.7 | 0.55 | 321.2 | 118 (117) |
| sf_hot | 994.3 / 994.3 | -0.0000 | 0 | 378.0 to 378.1 | 330.0 / 403.3 | 320.4 | 0.27 | 366.0 | 129 (128) |
| fs_hot | 1232.0 / 1232.0 | 0.0010 | 0 | 353.0 to 356.1 | 293.3 / 366.7 | 307.6 | 0.53 | 336.5 | 91 (90) |

While the clock is stopped the generator stays boosted: 0.75 uA (ss_cold) to 2.50 uA (ff_hot),
the same as the generator alone with BOOST held on (RV-9), steady to 0.003 % between the two
windows with no reversals among their points; the rail stays within a step of its code (at
its boosted level, up to 0.75 step above the code at ff_hot), every cell keeps its bit
(bit_margin_mv is the rail's level: the stored 1 sits on VRET and the 0 at 0 V), and after
the restart the rest of the count and the release hold the rail within 0.63 step. The entry
minimum is the undershoot above, unchanged by the stop. The datasheet's rule: the clock runs
through entry; entry ends at the 24th rising edge after the entry edge, which the host counts
(RDY stays 0 throughout); a clock stopped earlier keeps the boosted current given above for as
long as it stays stopped, and the data are kept.

### Left open

- The entry's undershoot (signoff/pending entry-undershoot): attempt 3 not made.
- The benches' cost (signoff/pending generator-bench-time): the ladder, startup and
  startup_ramp went back to their own decks, entering from one source edge that switches
  BYP_N, RETEN and BOOST together; retention and entry_stop keep the sequencer.
- Not run: loop on the current cell (its deck holds the operating point, no entry);
  nothing under mismatch.

## Attempt 4: the generator as it stands

### How it works

- Ladder and selector: 30 diode-connected lvt pMOS (W/L = 3/1), each in its own n-well; a
  16:1 transmission-gate tree on TQ[3:0] picks tap code + 4 onto SEL. At ss, 0 C an element
  passes under a picoamp while the selector's junctions leak some 16 fA net into the selected
  path, more at 1.3 V; the element's width sets how far that lifts code 0's tap (the lowest
  code at 1.3 V, below).
- Tap hold, a capacitive divider matched to the ladder: 30 MIM units of 9 x 9 um (162 fF,
  4.9 pF in all) on SEL; 4 units have their bottom plates on VDD, 11 on VSS, and 1, 2, 4 and 8
  units on TQ0 to TQ3 through local inverter pairs. SEL therefore sits at (code + 4) VDD / 30
  by charge alone whenever TQ and VDD have moved: a TRIM load moves it by the code difference
  within the register's clock-to-output and the inverters' edge, a supply ramp moves it in
  proportion, and from a power-up from 0 V (no charge on SEL) it starts at its code. The
  ladder's own current is far too small to move a picofarad quickly (0.2 pA at ss, 0 C; 10 pA
  at sf, 70 C: a second and tens of milliseconds for a single capacitor to VSS [RV-7]), and it
  no longer has to: through the selector it only holds SEL at its DC value over seconds. The
  two agree to the ladder's own error (up to -0.24 step at sf_hot, the n-well leakage) and the
  divider's parasitic share (SEL's tree and the pair's gate against 4.9 pF, about 0.3% short).
  After a power-up the ladder's own nodes start far under their DC values (the n-wells' junctions
  to the substrate divide the ramp unevenly) and settle over a second at ss, 0 C, draining SEL
  through the selected tap meanwhile: the unit size is set by that, 0.12 step at most at
  ss, 0 C against 0.40 step with 1.3 pF (the design review of the tap's capacitive hold,
  GR-7). The divider draws no current, so there is nothing to switch off in retention and no
  settling wait. It screens the tap from the OTA's input kicks as a single capacitor does
  [OP-4]. Area: 30 units of 81 um2, on metal 3 and 4 above the generator's devices.
- Bias: a self-cascode reference (M3, M4, M1, M2) gives I_c, about 1 nA, on the pMOS line BP
  and the nMOS line G3. Its start-up (SK, NK1-NK2, NS) pulls BP down while G, the SCM's slow
  gate, is low, so the reference settles from above. SK's own current (two ladder steps of
  gate drive) only wins over NK's leakage while the supply rises fast enough to couple K up:
  after a 10 ms ramp at sf, 70 C the reference stayed near zero for 20 ms, and at sf, 1.1 V,
  0 C it did not start at all. So during BOOST a 1/300 copy of the boosted diode PBB (XSKB,
  1 to 3.5 nA) also pulls K up against NK: K rises only while G is still low, and the first
  entry starts a reference that the ramp left off; a running reference keeps K under 4 mV
  (settle_ramp, slow case; startup at the crossing sf, 1.1 V, 0 C: G3 2.8 mV at entry,
  265 mV after it).
- Input stage: an lvt pMOS pair (VFB against SEL) with diode loads of two units on both
  branches, I1 on D1 and I2 on D2. Its well is on VDD for codes 0 to 7 (body effect lifts TAIL
  clear of the diode loads at the low taps) and on TAIL for codes 8 to 15 (TAIL stays under VDD
  at the high taps).
- Output stage, class A, current mode: the header is 7 unit mirrors of I1 (through NH and the
  pMOS diode PD on H), the pull-down 5 unit mirrors of I2. The net current into VRET is
  7 I1 - 5 I2, zero at I1 = 5/12 of the tail with no load; the zero-error point I1 = I2 sits at
  a net source of one tail, the middle of the array's load from cold (near 0) to sf_hot (about
  1.7 tails). No node of the generator integrates or slews; VRET itself is the loop's one slow
  node, so the loop is one pole at 12 gm(branch) / C(VRET) with the diode nodes' poles far
  above it.
- Boost: BOOST turns on NB0, two long nMOS in series, which pull BPB down through the diode
  PBB; the tail gets PBB / 8 more (40 nA at ss, 0 C to 125 nA at ff, 70 C), so the pull-down
  can sink 5 boosted tails during entry. The release is the quiescent loop itself: when BOOST
  falls BPB recharges through PBB alone and the boosted tail decays as C nUt / t, while header
  and pull-down stay in the same 7:5 ratio to the pair's branches all through it, so no node
  has to catch up (the failure of attempts 1 to 3 [RV-2, RV-3]).
- Bypass: an hvt pMOS, W = 20, VDD to VRET in active mode.

Earlier sizes that failed and are kept out of the cell's comments: with M4/M3 = 8 and
S2/S1 = 1/2 the reference's low-current loop gain was 2.3 against 2 and it sat at 60 pA at tt;
the start-up sensing G3 (the fast node) released BP within a microsecond and the reference fell
back to zero; SK on T29 with one NK (w=1 l=1) passed 0.6 pA each at sf, 70 C with K at 31 mV
and the reference never started (RV-4); the boosted tail mirror at L = 0.15 leaked 23 nA at ff,
70 C with BPB at VDD; an lvt SWT at l = 0.5 leaked 40 nA at ff, 70 C into the tail, which the
output stage mirrored; diode loads at w=0.5 l=2 left the pair 38 mV at code 0, fs, 70 C.

### Runs of attempt 4 (schematic, 2026-12-26)

Each table names the commit whose bench deck it ran; cells/retgen.spice's netlist is that of
fe22476 in every run below (later commits changed its comments only). Wall times are one
ngspice thread on the shared 8-core machine at a load average of 7 to 10 (other worktrees'
runs); user CPU time is given where the wall time is inflated by that load.

### retention: the rail through a 2 ms sleep after a boosted entry (row retention_rail)

rail_err_steps is judged from 10 us after the boost's end to the end of the sleep; min and max
are over the whole sleep after the boost; end is the mean of the last 100 us. Runs: `retention
--corner C` on b6197a8's deck (the tt run on the same deck, then uncommitted at fe22476).

| corner | code | target (mV) | err (steps) | boost end | min | max | end (mV) |
|---|---|---|---|---|---|---|---|
| tt | 3 (trim) | 280.0 | 0.36 | 291.7 | 291.5 | 300.9 | 293.0 |
| tt | 0 | 160.0 | 0.53 | 175.4 | 175.2 | 185.4 | 176.0 |
| tt | 15 | 760.0 | 0.09 | 760.4 | 760.4 | 765.4 | 763.2 |
| ss_cold | 4 (trim) | 293.3 | 0.50 | 304.2 | 303.7 | 312.3 | 307.0 |
| ss_cold | 0 | 146.7 | 0.62 | 162.2 | 161.7 | 170.9 | 164.2 |
| ss_cold | 15 | 696.7 | 0.14 | 680.3 | 680.3 | 691.7 | 691.7 |
| ff_hot | 3 (trim) | 303.3 | 0.36 | 320.2 | 311.7 | 328.2 | 311.7 |
| ff_hot | 0 | 173.3 | 0.46 | 194.6 | 186.2 | 205.7 | 186.2 |
| ff_hot | 15 | 823.3 | 0.19 | 829.2 | 815.0 | 834.4 | 815.0 |
| sf_hot | 6 (trim) | 366.7 | 0.41 | 365.9 | 351.8 | 373.8 | 351.8 |
| sf_hot | 0 | 146.7 | 0.43 | 157.2 | 151.1 | 168.4 | 151.1 |
| sf_hot | 15 | 696.7 | 0.82 | 688.5 | 666.7 | 692.9 | 666.7 |
| fs_hot | 5 (trim) | 330.0 | 0.31 | 343.3 | 333.8 | 348.4 | 333.8 |
| fs_hot | 0 | 146.7 | 0.79 | 178.9 | 161.6 | 187.9 | 161.6 |
| fs_hot | 15 | 696.7 | 0.16 | 701.0 | 690.7 | 704.9 | 690.8 |

Worst 0.82 step (sf_hot, code 15, the rail settling 30 mV low); every case within a step from
10 us after the boost through 2 ms. The release from the boost is the stretch from "boost end"
to the 2 ms end: the largest move is 22 mV (sf_hot, code 15, 688.5 down to 666.7 mV) and none
crosses the window.
Systematic offsets: low codes sit 5 to 25 mV high, code 15 at 1.1 V, 70 C 30 mV low; their
causes are in the design review's first fault below (the load over the loop's transconductance,
NH's drain-induced copy error, the tap's own error, the pair in triode at code 0, fs_hot).
Generator current at the trim code, last 100 us against 500 us earlier (gear; no sign
reversals in the last window, 101 points):

| corner | i_gen_na | 500 us earlier | load on VRET (nA) |
|---|---|---|---|
| tt | 7.83 | 7.86 | 0.013 |
| tt, 37 C | 8.40 | 8.43 | |
| ss_cold | 6.58 | 6.61 | 0.001 |
| ff_hot | 11.88 | 11.91 | 0.80 |
| sf_hot | 6.10 | 6.12 | 1.05 |
| fs_hot | 20.24 | 20.28 | 1.21 |

ff_hot 11.9 nA against the 15 nA share (met); tt, 37 C 8.4 nA against the 5 nA stretch (not
met). Wall: tt 2:51 (168 s CPU, three codes), ss_cold to fs_hot 6:32 for four corners two at
once (562 s CPU, about 140 s a corner), tt at 37 C 4:04 (177 s CPU).

### ladder (rows ladder_lowest, ladder_step_min, ladder_step_max, ladder_lowest_crossings)

Each code after its own boosted entry, judged on the mean over 200 to 210 us after the boost;
"settled" is the latest time after the boost at which any code was more than 0.1 step from its
judged level, "drift" the largest distance of the mean 100 us earlier from it. Runs `ladder
--corner C --at vdd=1.1,1.3 --at temp=0,70` on the cell as it stands (ladder element W = 3),
schematic, each corner's passives; the specification's own corners in bold. tt at 1.2 V, 27 C:
182.6 / 38.7 / 40.3 mV, settled 18.2 us, drift 0.62 mV. About 40 s of CPU a run.

| transistors | supply, temperature | lowest_mv | step_min_mv | step_max_mv | settled (us) | drift (mV) |
|---|---|---|---|---|---|---|
| tt | 1.1 V, 0 C | 166.7 | 35.3 | 36.7 | 22.1 | 0.80 |
| tt | 1.3 V, 0 C | 196.0 | 41.9 | 43.6 | 13.8 | 0.74 |
| tt | 1.1 V, 70 C | 168.4 | 35.5 | 37.0 | 12.2 | 0.36 |
| tt | 1.3 V, 70 C | 197.8 | 42.1 | 43.9 | 7.1 | 0.34 |
| ss | **1.1 V, 0 C** | 168.3 | 35.0 | 37.1 | 22.6 | 0.78 |
| ss | 1.3 V, 0 C | 198.5 | 41.4 | 44.2 | 13.3 | 0.73 |
| ss | 1.1 V, 70 C | 168.5 | 35.4 | 36.9 | 12.5 | 0.23 |
| ss | 1.3 V, 70 C | 198.0 | 42.1 | 43.9 | 5.2 | 0.20 |
| ff | 1.1 V, 0 C | 166.9 | 35.3 | 36.7 | 25.6 | 0.89 |
| ff | 1.3 V, 0 C | 195.9 | 41.8 | 43.7 | 15.5 | 0.82 |
| ff | 1.1 V, 70 C | 165.2 | 35.1 | 36.4 | 44.4 | 1.17 |
| ff | **1.3 V, 70 C** | 194.6 | 41.8 | 43.2 | 35.8 | 1.13 |
| sf | 1.1 V, 0 C | 175.8 | 32.3 | 38.3 | 50.0 | 1.23 |
| sf | 1.3 V, 0 C | 207.4 | 38.6 | 45.9 | 23.7 | 1.12 |
| sf | **1.1 V, 70 C** | 160.8 | 31.9 | 35.4 | 73.7 | 2.07 |
| sf | 1.3 V, 70 C | 188.7 | 39.8 | 42.1 | 61.3 | 1.95 |
| fs | 1.1 V, 0 C | 168.9 | 34.6 | 36.9 | 12.7 | 0.23 |
| fs | 1.3 V, 0 C | 197.0 | 41.8 | 43.7 | 5.1 | 0.24 |
| fs | **1.1 V, 70 C** | 170.6 | 32.4 | 37.1 | 45.7 | 1.14 |
| fs | 1.3 V, 70 C | 196.5 | 40.9 | 43.8 | 24.5 | 0.75 |

Every row holds at the specification's corners and at every crossing with tt, ss and ff. The
least steps, at sf (31.9 mV) and fs (32.4 mV) hot, both codes 0 to 1, are 2 mV inside their
limit. Outside the row's crossings, sf at 0 C, 1.3 V puts code 0 at 207.4 mV
(signoff/pending: ladder-sf-cold).

The lowest code at 1.3 V. Code 0's tap is (4/30) VDD, 173.3 mV at 1.3 V, and the rail sits
above it by the generator's standing offset. At ss, 1.3 V, 0 C with the earlier element (W =
1.5: 201.9 mV) copies of the run deck at code 0 split its +28.5 mV into: the output stage's
7:5 ratio with almost no load 12.1 mV (the pair settles at I2/I1 = 1.81, gm/Id 27.7 /V: the
ratio that centres the zero-error point on sf_hot's load), the tap's own error 6.6 mV, NH's
drain-induced copy error 5.7 mV (NH passes 1.17 times ML1's current with its drain at H, 0.58
V, against D1's 0.28 V; 6% at 1.1 V, where H sits at 0.39 V), the pull-down's copy error 2.2
mV and the array's current and the header's own copy 1.4 mV; the pair itself has 246 mV of
headroom. A step is 43.3 mV at 1.3 V, so the offset may not pass 0.62 step there against 0.92
at 1.1 V. The tap's error is the selector's junctions leaking some 16 fA net into the selected
path against an element's 0.27 pA; a wider element takes more of it: W = 3 puts code 0 at
198.5 mV (W = 2.5, 4 and 5 read 199.3, 200.9 and 203.5 mV, other model bins). The ratio and
NH's error are left as they are: a longer NH and ML1 (L = 4) loaded D1 and took the loop's
phase margin to 42 deg, and an hvt header with its diode PD (H 0.1 V lower) deepened the
boosted entry's dip at fs_hot and ff_hot (the design-failure notes).

### loop (row generator_phase_margin) and the input stage's headroom

Loop opened at VFB, the array's retention load holding its checkerboard (array_held_min
0.98 to 0.99; at sf_hot code 0 the cell holds no state at 147 mV and the monostable array is
the load; fs_hot 0.66). Headroom from the same operating points: tail VDD - V(TAIL) - 0.1,
pair min(V(TAIL) - V(D)) - 0.1, in mV. Runs `loop --corner C`, ec5b9ee; wall 2:11 at sf_hot
(b6197a8), ten minutes for the four other corners in turn.

| corner | pm code 0 / 15 quiescent | pm code 0 / 15 boosted | pm_deg | ugf code 15 q / b (kHz) | tail hr 15 q / b | pair hr 0 q / b |
|---|---|---|---|---|---|---|
| tt | 70.6 / 83.0 | 62.9 / 81.4 | 62.9 | 10.5 / 1183 | 213 / -40 | 124 / 134 |
| ss_cold | 66.8 / 82.7 | 65.1 / 80.0 | 65.1 | 9.1 / 149 | 33 / -94 | 167 / 176 |
| ff_hot | 89.3 / 84.6 | 63.6 / 81.5 | 63.6 | 12.0 / 1882 | 443 / 127 | 74 / 81 |
| sf_hot | 76.4 / 85.5 | 62.8 / 79.9 | 62.8 | 8.6 / 481 | 163 / -73 | 220 / 218 |
| fs_hot | 103.0 / 84.1 | 83.6 / 82.0 | 82.0 | 16.4 / 1049 | 406 / 150 | -67 / -54 |

Met at every corner (worst 62.8 deg, sf_hot, code 0 boosted). At the supply's other end: tt
at 1.1 V (`loop --corner tt --at vdd=1.1`, ec5b9ee, 1:40 wall, 97 s CPU) 64.2 deg worst of four,
tail headroom at code 15 boosted -52 mV, pair headroom at code 0 97 mV. Input range: quiescent, the tail
keeps 33 to 443 mV above saturation at code 15 at every corner; boosted, at code 15 the tail
source leaves saturation at tt (-40), ss_cold (-94) and sf_hot (-73): the pair cannot pass the
boosted tail at code 15 under 1.2 V. The loop still regulates there (margin 80 deg, unity
gain 149 kHz at ss_cold against 1.2 MHz at tt) and the rail enters within 0.14 step at ss_cold,
code 15 (retention table). At code 0, fs_hot, the pair's Vds is 33 mV (quiescent) and 46 mV
(boosted), under the 100 mV taken as saturation: the largest offset of the retention table
(0.79 step) is there.

### startup (row generator_startup) and startup_ramp

startup: entry 6 ms after the reference starts from zero current, at the trim code. Runs
`startup --corner C` (fe22476's deck, gear): tt 2:18 wall; the other four 13:01 in turn.

| corner | t_settle_us | G3 at entry / end (mV) | vret_min / floor (mV) | vret_end / target (mV) | i_gen_na at 160 us |
|---|---|---|---|---|---|
| tt | 2.05 | 393.1 / 393.1 | 283.2 / 240.0 | 293.1 / 280.0 | 8.85 |
| ss_cold | 3.45 | 447.8 / 447.8 | 290.0 / 256.7 | 307.3 / 293.3 | 7.61 |
| ff_hot | 1.36 | 315.1 / 315.1 | 312.9 / 260.0 | 313.0 / 303.3 | 12.87 |
| sf_hot | 2.67 | 278.5 / 278.5 | 354.3 / 330.0 | 354.4 / 366.7 | 6.84 |
| fs_hot | 2.65 | 402.1 / 402.1 | 335.1 / 293.3 | 335.2 / 330.0 | 21.53 |

The reference starts from zero current at every corner (RV-4: sf_hot stayed off before the
start-up's change at fe22476). i_gen_na here is 160 us after entry and still falling (its
points span 8.82 to 9.28 nA at tt); the settled figure is the retention bench's. Both start-up
benches now print the same current 20 us earlier as well (i_gen_prev_na, i_gen_settle_pct):
at tt 9.01 against 8.85 nA (1.8 %), start-up and ramp decks at 631bc2f plus that print (tt
only, 2:31 and 2:17 wall, two at once), every other figure unchanged. Two windows 20 us apart
agree within 5 % while the current is still 13 % above its 2 ms value (7.83 nA): a window
pair this close does not show settling on this time scale, so the bench's current is not a
quiescent figure.

startup_ramp: VDD ramps from 0 V in 10 us with every node at 0 V; entry at 6 ms.

Runs `startup_ramp --corner C` at b6197a8 (fe22476's deck), 13:02 wall for the five in turn.

| corner | G3 at entry / end (mV) | SEL at entry less its code (mV) | t_settle_us | vret_end / target (mV) | i_gen_na at 160 us |
|---|---|---|---|---|---|
| tt | 393.1 / 393.1 | -144.8 | 160 (never) | 155.5 / 280.0 | 8.72 |
| ss_cold | 447.8 / 447.8 | -278.7 | 160 (never) | 38.8 / 293.3 | 7.07 |
| ff_hot | 315.1 / 315.1 | -0.04 | 1.35 | 313.0 / 303.3 | 12.87 |
| sf_hot | 278.5 / 278.5 | -277.8 | 160 (never) | 105.5 / 366.7 | 6.88 |
| fs_hot | 402.1 / 402.1 | -0.02 | 2.64 | 335.2 / 330.0 | 21.53 |

The reference starts from the ramp at every corner (G3 at entry equals its level 160 us after).
The tap does not: 6 ms after power-up the hold capacitor on SEL (1.25 pF) is still 145 to
279 mV short of its code at tt, ss_cold and sf_hot, where the ladder carries picoamps (0.2 pA
at ss_cold, 10 pA at sf_hot, against 2.1 nA at ff_hot and 5.4 nA at fs_hot: the design
review's operating points), and the rail follows SEL, far under its floor. The generator regulates to its tap;
the first entry after power-up must wait for the tap, the architecture's power-up wait, which
no bench has measured yet (its length at ss, 0 C needs a run of seconds). Not a fault of the
start-up: generator_startup is judged on the start-up bench above, where the tap has settled.

### Failures met in attempt 4 (run, cause, fix)

1. Loop bench, ss_cold, code 15 quiescent: gain at 1 Hz -1.9 dB, no crossing, margin printed
   as 0 (loop bench at fe22476, four corners in one run). Cause: Newton ran out of its 100 iterations and ngspice fell
   back on gmin stepping, which drops the .nodeset; every cell sat at its metastable point
   (Q = QB = 0.277 V) and drew about 3 nA from VRET, which the quiescent tail (0.77 nA, 4.6 nA
   of header) could only just feed. Fix (bench): itl1 = 2000, so Newton converges from the
   .nodeset (rail 691.7 mV against the tap's 690.9 mV), and the bench prints whether the array
   holds its checkerboard at each case.
2. Input range at code 15, boosted, at 1.1 V: see the loop table; not fixed. Three attempts on
   the operating point of the loop bench at ss_cold, code 15, boosted (scratch copies of the
   cell, tail headroom as VDD - V(TAIL) - 0.1):
   - as committed: V(TAIL) 1.094 V, headroom -94 mV.
   - pair 4 units (m=4) and boost mirror PBB, PTB 4 units each (the mirror's overdrive halved):
     1.087 V, -87 mV.
   - pair 16 units, PBB and PTB 4 units: 1.059 V, -59 mV; pair 16 units, PBB and PTB 16 units:
     1.067 V, -67 mV. Each step lets the tail pass more of its boosted current (D1, D2 rose
     from 0.40 to 0.48 V), so TAIL stays near VDD.
   Cause: the lvt pair's Vsg at the boosted current (about 20 nA a side at ss, 0 C) and the
   tail's saturation voltage together exceed VDD less code 15 (403 mV at 1.1 V). The fix the
   architecture names is a second input stage of the opposite type (an nMOS pair) for codes 8
   to 15, selected by TQ3; not built.
3. Code 0 at fs_hot: the pair's Vds 33 to 46 mV (loop table). Not fixed; the rail holds within
   0.79 step there.
4. Ladder judged 20 us after the boost (run of b6197a8's ladder deck at sf_hot: codes settled
   "from 10.5 us" by its own test): the retention bench then showed the rail at sf_hot, code 15
   still moving 16 mV by 2 ms (683.0 mV in the ladder, 666.7 mV at 2 ms). Cause: the settling
   test compared the rail with its own mean over the last microsecond of a 20 us sleep, which
   cannot see a drift slower than the sleep. Fix (bench): the ladder sleeps 200 us after each
   boost, judges the last 10 us, and prints how far the mean 100 us earlier lay (drift).
5. Start from a VDD ramp (startup_ramp table): the tap is far from its code 6 ms after power-up
   at tt, ss_cold and sf_hot. Cause: the ladder's picoamps into the 1.25 pF hold capacitor.
   Not fixed: the power-up wait; its length is not measured.

### Design review of attempt 4 (at fe22476)

The review's runs (its own copies of the benches, schematic) found six faults; each is listed
with what was done here.

1. The rail under mismatch (retention bench, 4 samples, seed 1): sf_hot at the trim code
   1.13, 0.50, 0.55, 0.46 steps (sample 1 ends at 325.2 mV, floor 330 mV); sf_hot code 15 up to
   1.33 (648.0 mV against a floor of 660 mV); fs_hot code 0 up to 1.35 (214.5 mV against an
   upper edge of 183.3 mV). Not met under mismatch; not fixed. Cause: the output stage has no
   integrator, so the rail stands off its tap by the load over the loop's transconductance
   (sf_hot, code 15: about 1.5 nA over about 58 nS, 26 mV), the tap itself is 9 mV low there
   (687.7 against 696.7 mV), NH copies ML1 with 9 to 31 % drain-induced error (its drain at H,
   ML1's at D1), and at code 0, fs_hot the pair is in triode (failure 3). Tried: ML1, ML2, NH
   and the pull-down at L = 2 (a scratch copy, the loop bench's operating point at sf_hot,
   code 15): VRET 666.1 mV against 666.4 mV, no change, as the error there is the load's. The
   same operating point (uncommitted copy of fe22476's cell) reads: tail 0.87 nA, I1 0.527,
   I2 0.342 nA, header 3.68 nA (NH passes 1.17 times ML1), pull-down 2.18 nA (1.27 times 5 I2,
   its drain at VRET, 0.67 V, against D2 at 0.15 V), 1.5 nA net into the array: the load is 1.7
   tails against the 6:5 stage's zero-error point of half a tail, and with exact mirrors the
   split would be the same (I1 0.532 nA). A larger quiescent tail or header ratio moves that
   point but adds class-A current (ff_hot is at 11.9 of its 15 nA); DC gain after the pair
   means a slow integrating node, which is what failed to release from the boost in attempts
   1 to 3. Not attempted in the time.
2. Power-up from a VDD ramp: the tap 145 to 279 mV short 6 ms after power-up at tt, ss_cold
   and sf_hot (failure 5 above, the same figures); in a 100 ms ramp run of the generator alone
   SEL reached 351.7 mV of 366.7 at 100 ms at sf_hot and 280.0 mV at 70 ms at tt; at ss, 0 C
   the time constant is 0.5 to 1 s by hand. Open: the power-up wait.
3. A TRIM change in quiescent retention (code 7 to 8 at 0.5 ms, 3 ms run): SEL moves 7.8 mV of
   the 36.7 mV step at sf_hot and the rail ends 1.27 steps under the new code (0.75 at ss_cold,
   0.44 at tt). Same cause as 2: the ladder's picoamps into the hold capacitor. Open: the wait
   after a TRIM step (the trim procedure waits; the sequencer loads TRIM only while RDY = 1).
4. The input range: as the loop table and failure 2 above (tail 5.6 mV from VDD at ss_cold,
   code 15, boosted; the boosted tail 16.5 nA against 114.6 nA at code 0).
5. The loop bench landed on a wrong operating point at ss_cold: failure 1 above, fixed at
   b6197a8; pm_deg 65.1 deg there since.
6. The generator's current at fs_hot is 20.2 nA (code 5), 20.0 nA (code 0), 17.8 to 23.6 nA
   under mismatch at code 0: ladder 5.37, start-up SK 1.37, reference 3 x 1.83, tail 1.86, PD
   0.87, header 5.30 nA straight into the pull-down. The 15 nA share is stated at ff_hot
   (11.9 nA, met); fs_hot has no share of its own. Recorded, not changed.

### State of attempt 4

- Met at every corner (schematic): the rail within one step from 10 us after the boost through
  2 ms at the trim code and codes 0 and 15 (worst 0.82 step); phase margin (worst 62.8 deg);
  start-up from zero current (worst 3.45 us); the reference's start from a VDD ramp; the
  generator's current at ff_hot (11.9 nA, share 15 nA); the ladder rows at the corners run
  (table above).
- Not met: the input stage's range at code 15, boosted, at tt, ss_cold and sf_hot (tail
  headroom -40, -94, -73 mV; three attempts in failure 2); the pair's Vds at code 0, fs_hot
  (33 mV); the 5 nA stretch at tt, 37 C (8.4 nA); the tap's settling after power-up (failure 5)
  and after a TRIM step; the rail under mismatch (up to 1.35 steps in the review's 4 samples).

### Hold SNM lost at sf_hot under mismatch (the CI run at 5e2457d)

- Failure: hold_snm, which feeds each sampled cell from the generator at code trim_code - 1
  with the generator's devices sampled too, fell from 59.0 mV (the generator before fe22476) to
  29.40 mV at sf_hot, sample 13 (limit 30 mV); tt 48.35, ss_cold 38.01, fs_hot 36.39 mV. At
  sf_hot the rail sat at 295 to 328 mV over the 30 samples against its 330 mV target, every
  sample low; sample 13 combined 299.8 mV with a weak cell.
- Cause: the stage has no integrator. Its zero-error point is a net source of half a tail
  (6 I1 - 5 I2 with I1 = I2), while the array's hold load at sf_hot is about 1.7 tails, so the
  rail stands low by the load over the loop's transconductance, and the mirrors' mismatch adds
  to it (the design review's GR-1).
- Attempt 1 at a fix, on a copy of 5e2457d, not built into the cell: the header at 7 units
  (XPH m=7), which moves the zero-error point to a net source of one tail. `signoff sim
  signoff/sram16x16.toml snm --corner sf_hot` (30 samples): worst 33.53 mV, still sample 13,
  rail 296.3 to 377.3 mV (sigma 20.5 mV); `retention --corner sf_hot,ss_cold`: 0.20 and 0.64 step
  at sf_hot, 0.67 and 0.80 step at ss_cold (trim code and code 0). Not yet run: the other corners,
  code 15, ladder, loop, the whole macro. The price is a rail that sits higher where the load is
  small (ss_cold moved from 0.50 to 0.67 step); gain at DC would remove both.

### The hold SNM repair: header 7 units, loads 2 units (f0b36dc, e3c7988)

Runs: `signoff sim signoff/sram16x16.toml snm retention ladder loop startup -j 5` at each row's
corners (schematic, 2026-12-26, load 6 to 8 of 8 cores; snm 30 samples a corner, seed as signoff
sets it). "f0b36dc" is the header at 7 units alone, "e3c7988" adds the loads at 2 units.

- Where the low rail comes from at sf_hot. The snm samples at f0b36dc, with the tap printed
  beside the rail (copies of each sample's deck saving v(xg.sel)): the tap of code 5 (330 mV
  ideal) spans 299.2 to 340.3 mV over the 30 samples, the loop adds -28.6 to +50.4 mV. Sample 13,
  the worst (33.53 mV), has its tap 24.5 mV low and the loop 1.2 mV high: the ladder's own
  mismatch, not the loop. Nominally (mismatch off) the ladder sags at sf_hot: T4 142.3 mV
  (-4.4), T9 321.4 (-8.6), T15 540.3 (-9.7), T29 1062.3 mV (-1.0): the n-well junctions' leakage
  against the ladder's small current with slow pMOS, hot, 0.23 step at the mid tap against the
  plan's 0.1 step (which was sized at ss, 0 C). Not fixed: a wider ladder device lowers both the
  sag and the spread but costs standby at ff_hot (the ladder's share is 4 nA there).
- Header 7 units (f0b36dc): the zero-error point moves to a net source of one tail, so the loop
  stands the rail higher where the array's load is large. hold_snm worst tt 51.47, ss_cold 41.11,
  ff_hot 72.14, sf_hot 33.53, fs_hot 40.40 mV (was 48.35, 38.01, 68.65, 29.40, 36.39 at
  5e2457d). But retention_rail at fs_hot, code 0: 1.10 steps (missed; 0.79 with 6 units), and
  ladder_step_min at fs_hot 30.01 mV (31.7 with 6 units). Cause: at code 0, fs, 70 C the pair's
  drain-source room is -67 mV (the loads' Vgs is 250 mV with slow nMOS, hot, and the tail sits
  only 297 mV up), so the pair works in triode there, the loop's gain collapses and the rail
  stands high; the extra header unit adds to it.
- Loads at 2 units, NH at 2, the pull-down at 10 (e3c7988): the same ratios at half the loads'
  current density: at code 0, fs_hot D1 223.3 mV (from 250.4) and the tail 287.1 mV (from 297.5),
  the pair's room -51 mV (from -67). retention_rail, trim code / code 0 / code 15: tt 0.53/0.69/0.27, ss_cold 0.66/0.79/0.04,
  ff_hot 0.54/0.63/0.26, sf_hot 0.18/0.62/0.54, fs_hot 0.52/0.92/0.29 steps (all met; fs_hot code 0
  is the closest, 0.08 step from the limit). hold_snm worst tt 51.41, ss_cold 41.07, ff_hot
  72.16, sf_hot 33.59, fs_hot 40.11 mV. ladder lowest / least step / largest step: tt 182.6 /
  38.7 / 40.3, ff_hot 194.6 / 41.8 / 43.2, sf_hot 159.5 / 31.5 / 35.5, fs_hot 170.6 / 32.4 /
  37.0, ss_cold 170.9 / 34.0 / 37.6 mV. Phase margin, worst of codes 0 and 15 quiescent and
  boosted: tt 53.5, ss_cold 56.1, ff_hot 53.7, sf_hot 53.1, fs_hot 70.4 deg (59.0 to 80.1 with one
  unit: the doubled gate capacitance on D1 and D2 lowers their poles). Generator current from the
  retention bench's settled record: tt 8.04, ss_cold 6.74, ff_hot 12.18, sf_hot 6.35, fs_hot
  20.67 nA. Entry minima at the trim code all above code less one step (tt 281.4, ss_cold
  276.4, ff_hot 307.2, sf_hot 351.2, fs_hot 338.9 mV), but at code 15, sf_hot 590.9 mV against
  660 mV (signoff/pending, entry-undershoot).
- Price in the whole macro (pattern in the CI run at d79bf6f): the rail's least after the bypass
  opens went deeper, 222.3 mV at tt (234.0 before), 231.4 at ss_cold (243.0) and 325.5 mV at
  sf_hot (339.1), under code less one step at all three, though every bit read right and
  pattern_rail held (0.44 to 0.84 step). The doubled gate capacitance on D1 and D2 slows the
  pull-down's turnaround at the end of the slew; the generator bench with the array's lumped
  load does not show it (its least at the trim code stays above the floor at every corner).
  signoff/pending: entry-undershoot.
- Wall time a run, one thread, on that loaded machine: retention 218 to 289 s, ladder 423 to
  554 s, loop 125 to 267 s, startup 22 to 24 s, snm 6 to 80 s a sample (means 22 to 48 s).

### The generator at the crossings (make crossings at 5e2457d)

`scripts/crossings.py -j 3 --benches retention,startup` (schematic, 807 s): the reference did not
start from zero current at sf, 1.1 V, 0 C (G3 2.9 mV at entry and at the end against 371 to
482 mV at the other six crossings; generator 0.88 nA), though the rail came within a step of its
code in 2.75 us; in the retention bench there, code 0 stood 1.11 steps from its code (trim code
0.69 step), the one crossing where retention_rail misses. At the other six crossings the rail
stayed within 0.28 to 0.40 step at the trim code, and start-up took 1.20 to 3.46 us. Not fixed:
the start-up's margin at sf, cold (SK on T28 against NK1-NK2) is the first suspect, not analysed.
The loop bench was not run at the crossings on this generator.

### Not run in attempt 4

- Here: anything under mismatch (--samples) or on an extracted tile; the whole-macro benches
  (pattern, standby) with this generator; the power-up wait at ss, 0 C; the supply's other end
  but for the loop at tt, 1.1 V. The loop at ss_cold, 1.3 V and at ff_hot, 1.1 V (`--at vdd=`)
  was started at ec5b9ee and stopped after 14 minutes with no case finished (ss_cold had found
  its first operating point and was in the AC analysis, which finds the operating point again;
  ff_hot was still in its first operating point): the bench's Newton search from its .nodeset
  is slow off the corners' own supplies. No figure.

## State after attempt 2

The generator as it stood then met none of its block rows at every corner. The quiescent loop is
stable everywhere (62 to 90 degrees), but the boosted entry collapses the rail (OP-1), the
quiescent output stage cannot hold the low codes at the hot corners, and the reference does not
start at sf_hot. cells/retgen.spice was unchanged; the changes tried (failures 3 to 5) each
fixed some corners and broke others, in scratch copies on a one-tile load, and none is ready.

## Figures of attempt 2 (schematic)

### ladder (rows: lowest at most 200 mV; steps 30 to 50 mV)

| corner | lowest_mv | step_min_mv | step_max_mv | tail headroom 0 / 15 (mV) | output headroom 0 / 15 (mV) | wall |
|---|---|---|---|---|---|---|
| tt | 4.5 | 21.1 | 131.8 | 617 / 103 | 61 / 209 | about 12 min (machine loaded) |
| ss_cold | -10.7 | -1.1 | 37.3 | 469 / 406 | 140 / -79 | 375 s |
| ff_hot | 374.3 | 2.5 | 45.9 | 558 / 231 | -97 / 239 | 353 s |
| sf_hot | 45.9 | 11.8 | 47.6 | 491 / 123 | 103 / 81 | 339 s |
| fs_hot | 393.2 | 0.7 | 39.5 | 454 / 234 | -99 / 107 | 365 s |

Per code (mV), tt: 4.5, 60.3, 81.4, 213.2, 308.7, 361.9, 406.9, 453.6, 505.8, 557.0, 605.8,
653.3, 695.6, ..., 761.1, 785.8 (codes 0 to 3 not yet recovered from the boost's collapse,
failure 3; codes 4 up within about 10 mV of (code + 4) VDD / 30). sf_hot: 45.9, 93.5, 135.9,
174.0, 209.0, 242.3, 274.2, 305.5, 337.4, 373.2, 413.9, 456.5, 495.5, 523.5, 541.6, 553.4 (all
codes low, still recovering). ss_cold: -11 to 84 mV at every code (collapsed; the ladder_lowest
row reads "met" only because the rail is at 0 V). ff_hot: codes 0 to 4 all near 0.37 to 0.40 V
(the floor of failure 4), the rest up to 836 mV. fs_hot: 393.2, 393.9, 395.3, 397.9, 404.4,
413.5, 428.6, 449.0, 474.6, 505.2, 537.9, 570.6, 602.8, 635.4, 670.4, 709.8 (the same floor:
codes 0 to 7 pinned near 0.4 V, against 147 to 403 mV).

### loop (pm_deg, worst of four; limit at least 45 deg)

| corner | pm code 0 / 15, quiescent | pm code 0 / 15, boosted | pm_deg | ugf_khz (code 15) | wall |
|---|---|---|---|---|---|
| tt | 78.1 / 89.3 | no loop gain / no loop gain | 0 | 1.13 | 41 s |
| ss_cold | 80.6 / 82.6 | no loop gain / no loop gain | 0 | 1.10 | 71 s |
| ff_hot | 66.9 / 89.4 | 77.5 / 70.4 | 66.9 | 17.5 | 31 s |
| sf_hot | 62.4 / 90.0 | no loop gain / no loop gain | 0 | 1.21 | 37 s |
| fs_hot | 76.1 / 88.5 | no loop gain / no loop gain | 0 | 11.3 | 37 s |

"No loop gain": the loop's gain is below 1 at 1 Hz (-43 to -216 dB), because at the boosted
operating point the rail sits at about 0 V (failure 3); the bench prints 0 for such a case.

### startup (entry at 6 ms after the reference starts from zero current; code 4)

| corner | t_settle_us (max 10) | vret_min_mv / floor_mv | vret_end_mv / target_mv | i_gen_na | wall |
|---|---|---|---|---|---|
| tt | 28.6 | -24.4 / 280.0 | 324.9 / 320.0 | 9.41 | 144 s |
| tt, 37 C | 25.4 | -26.3 / 280.0 | 327.1 / 320.0 | 10.12 | 149 s |
| ss_cold | 109.9 | -27.0 / 256.7 | 280.4 / 293.3 | 6.79 | 135 s |
| ff_hot | 160 (never) | 229.0 / 303.3 | 421.1 / 346.7 | 60.8 | 184 s |
| sf_hot | 160 (never) | 900.5 / 256.7 | 908.0 / 293.3 | 1.38 (no bias) | 81 s |
| fs_hot | 160 (never) | -1.8 / 256.7 | 453.7 / 293.3 | 46.3 | 140 s |

i_gen_na is the generator's VDD current less what it delivers to VRET, over the last 10 us of
the 160 us of retention that the bench follows. Budget 15 nA at ff_hot (architecture, standby
table); stretch 5 nA at tt, 37 C. At sf_hot the reference never started (G3 at 64 mV at entry
against 279 mV on), failure 5. The tt, ss_cold, ff_hot and fs_hot runs printed t_bias and
bias_on_us as well, from a measure that the bench has since dropped (it voided the sf_hot run);
the other figures are the same deck.

## Failures met, their causes and fixes

1. startup, tt, first run (entry at 100 us, 20 us boost): the array's cells were symmetric and
   unwritten, so the operating point put every cell at its metastable point (Q = QB = 0.47 V),
   drawing 5.2 uA in all; the rail stayed at 790 to 810 mV (run startup tt, 4.5 min). Cause:
   the bench. Fix: a .nodeset of a checkerboard on the array in all three benches; the array
   then sources 0.1 to 4 nA into VRET (its pMOS junctions on VNW = VDD) instead.
2. startup, tt, entry at 100 us: the rail fell only to 946 mV and ended at 959 mV (run startup
   tt, 3.5 min). Cause: the reference, started from zero current, overshoots, then dips (G3
   0.30 V at 100 us against 0.393 V settled: about 12 times less current) and settles only
   after about 1 ms at tt, 0.5 ms at ff_hot and 5 ms at ss_cold (the generator alone, from the
   zero-current state); the boost, a mirror of it, was that much weaker. Fix (bench): entry at
   6 ms, inside the power-up wait that the ladder needs anyway; the bench prints G3 at entry and
   at the end (g3_entry_mv, g3_end_mv).
3. The boosted entry collapses the rail (OP-1) at tt, ss_cold, sf_hot and fs_hot: figures above.
   Cause: the boosted bleed (XNBLB, 0.2 to 0.6 uA) must come through the header, whose gate H
   cannot go below the level shift's Vsg (0.45 to 0.55 V at the boosted current); there the
   standard-Vt header passes 47 nA at tt, 16 pA at ss_cold, 10 nA at sf_hot and 0.2 nA at
   fs_hot (operating point, BOOST = 1). The rail sits at 0 to 5 mV through the boost, and then
   needs 15 to 100 us to climb back. Not fixed. Tried (one-tile load):
   - lvt header, bleed / 4: the boosted point regulates within 16 mV at tt, ss_cold, sf_hot,
     but at ff_hot and fs_hot the lvt header cannot be turned off (H tops out at TAIL plus the
     level shift, 1.0 to 1.18 V): 0.62 V at code 0, ff_hot.
   - standard-Vt header kept, plus an lvt boost header whose source is fed by a copy of the
     boost line (its current capped near I(PBB), fading with it at release), with its gate on
     the OTA output OUT rather than on H, bleed / 4, OTA load mirror at W/L 4 (so the input
     device on VFB stays saturated at the boosted current): the boosted operating point then
     regulates within 16 mV at all ten corner-and-code cases (codes 0 and 15). In the transient
     entry, though, the rail still undershoots to -40 to -90 mV at four corners: the turnaround
     (OUT slewing down from TAIL while the pull-down runs at its boosted cap) is too slow. The
     architecture's undershoot arithmetic has to be redone with the real slew of OUT.
4. Quiescent retention at ff_hot and fs_hot: the rail ends 74 mV (ff_hot) and 160 mV (fs_hot)
   above its code; the ladder's low codes sit at 0.37 to 0.40 V at ff_hot; the generator draws
   61 and 46 nA (budget 15). Cause, from the operating point at ff_hot, code 4: (a) the boost
   mirrors are standard-Vt pMOS at L = 0.15 whose off leakage with BPB at VDD is large hot:
   XPTB (w = 28) leaks 23 nA into the OTA's tail (meant to be 0.6 nA), XPCB leaks 3.9 nA into
   NCD, which turns on the boosted bleed (15 nA) and the boosted pull-down cap; (b) H cannot
   rise above TAIL + 0.03 V (0.69 V; the lvt level shift has almost no Vsg at its small bias
   when hot), so the header still passes 24 nA at Vsg 0.61 V, and the OTA's output sits at its
   ceiling (OUT 0.65 V, TAIL 0.67 V: output headroom -97 mV at code 0). Tried: the boost
   mirrors at L = 0.5 (W scaled by 3.3) cut the tail's leak from 23 nA to 0.1 nA and the
   generator's current at ff_hot from 62 to 16 nA, but the rail then rose to 0.74 V, since the
   leaking bleed had been holding it; a standard-Vt level shift then holds ff_hot and fs_hot
   within 10 mV and sf_hot within 9 mV, but at ss_cold two standard-Vt Vsg (header and level
   shift, 0.71 V each) do not fit under 1.1 V and the rail falls to 0 V. Not fixed: the header
   needs a gate drive whose ceiling reaches VDD at ff_hot and whose floor turns the header on
   at ss_cold, or an output stage whose header and pull-down currents are capped in a fixed
   ratio (as the boost header above) in quiescent retention too.
5. The reference does not start at sf_hot: from the zero-current state G3 stays between 0 and
   40 mV for 5 ms, although an operating point with it on exists (G3 0.279 V); the start-up
   node K reaches only 26 mV. Cause: the start-up's charging device SK (lvt, w = 0.42, l = 4,
   gate on the ladder's top tap) is too weak against what leaks from K when hot; a longer NK
   (w = 0.42, l = 4) made no difference. Not fixed.
6. Scratch decks without `.option gmin=1e-15` showed tap errors of up to 240 mV at ss_cold:
   ngspice's default gmin (1e-12 S on every node) draws 0.5 pA a node from a ladder that
   carries 0.2 pA at ss_cold. With gmin = 1e-15, as in every bench, the taps are within 4.7 mV
   of k VDD / 30 at ss_cold (0.13 step, over the architecture's 0.1 step) and within 0.1 mV at
   tt, ff_hot and fs_hot (operating point, the generator alone).

## Not run

- No bench under mismatch (`--samples 0` throughout) and none on an extracted tile.
- The benches' figures are for the generator as it stood then; none of the changes in failures 3
  and 4 has been run on the full array.

## Attempt 3: a current-mode output stage

### What changed, device by device

The OTA's two load nodes are now diodes, so the pair hands the output stage two currents and
no node of it slews: x I_t on D1 (the VFB side) and (1 - 2x) I_t, where positive, on OUT.
The pull-down is a mirror of OUT (a proportional path), the header's gate H is driven by a
mirror of D1 against a pull-up (an integrating path that swings from VSS to VDD), and a boosted
bleed-in matches the pull-down's boosted share so that H need not move when BOOST falls.

- Boost line: XNB0 (w=40 l=0.5 on G3) and its switch XNBS replaced by XNB0_1, XNB0_2 (nfet_01v8
  w=0.42 l=10 each, in series, gate BOOST): the boost no longer rests on the reference or on a
  short-channel ratio to it; I(PBB) 0.30 uA at ss_cold, 0.63 uA at tt, 1.0 uA at ff_hot, 0.45
  uA at sf_hot and fs_hot (operating point of the generator alone, code 3, schematic). XPBB
  w=4 l=0.15 -> w=8 l=0.5; XCBPB 7 x 7 -> 22 x 22 um (1 pF); XPCB w=1 l=0.15 -> w=0.5 l=0.5.
  Every boosted mirror is at L = 0.5 (failure 4 of the earlier attempts).
- OTA: XPTB w=28 l=0.15 -> w=2 l=0.5 (boosted tail I(PBB) / 4: 0.12 to 0.40 uA); XMI1 w=2 ->
  w=1 and XMI2 w=2 -> w=1.5 (the settling split x = 0.4 falls at VFB = SEL in weak inversion);
  new XND2 (w=0.5 l=1), the diode on OUT. XML1, XML2 unchanged (w=1 l=2).
- Pull-down: XNPD w=4 l=2 -> w=2 l=1, a 4:1 mirror of XND2; XNCQ w=0.42 l=8 -> w=2 l=4
  (quiescent cap 4 I_u); XNCB w=2 -> w=16 (boosted cap I(PBB)); XNRS w=2 -> w=4.
- Header drive: new XNH (w=2.5 l=2, gate D1), XPU (w=1 l=8 on BP), XPUB (w=2 l=0.5 on BPB),
  XCHH (22 x 22 um MIM, 1 pF, VDD to H), CWD (5 fF, D1 run); header XPH l=0.5 -> l=1.
- Boosted bleed-in: new XPBI (w=1.2 l=0.5 on BPB, VDD to VRET), 0.15 I(PBB) against the
  pull-down's boosted share 0.8 I_tb = 0.2 I(PBB).
- Removed: XNBL and XNBLB (bleeds: the pull-down's share at x = 0.4 is the bleed now), XPLS,
  XPLQ, XPLB (level shift), XCC (Miller capacitor OUT-VRET), XNHH and the RETEN inverter XIR
  (H clamp: with VFB at VDD, x = 0 and H sits at VDD; a clamp of H to VDD made the operating
  point fall back to gmin stepping).

The header is therefore off in active mode (the Modes table says on); the bypass holds the rail
there, so nothing else sees it.

### Entry (one code's entry at the corner's trim code, schematic)

A scratch deck, not one of the three benches: the ladder bench's sequence at one code
(bypass opens at 1 us, RETEN 0.1 us and BOOST 0.2 us later for 12 us, then 20 us quiescent),
printing the rail's minimum after the bypass opens, the rail at the end of the boost, the mean
over the last 1 us and the VDD current there (generator and array). Runs i_tt, i_ss_cold,
i_ff_hot, i_sf_hot, i_fs_hot (a copy of cells/retgen.spice that differs from it only in comments
and one instance name), 60 to 100 s each. "At 11 us": the rail 10 us after the bypass opens.

| corner | code | tap (mV) | step (mV) | min | end of boost | at 11 us | end | VDD current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 280.0 | 40.0 | 280.7 | 304.2 | 304 | 304.8 | 11.4 |
| ss_cold | 4 | 298.1 | 36.7 | 278.4 | 315.4 | 316 | 322.4 | 10.7 |
| ff_hot | 3 | 303.3 | 43.3 | 325.7 | 337.3 | 337 | 326.1 | 14.3 |
| sf_hot | 6 | 357.7 | 36.7 | 375.3 | 390.8 | 391 | 375.8 | 8.9 |
| fs_hot | 5 | 330.0 | 36.7 | 338.5 | 349.1 | 349 | 338.8 | 23.8 |

Every corner is within one step from 3 to 6 us after the bypass opens and never below one step
under its code. The margins are thin where the rail sits high in the boost: sf_hot 33.1 mV
above the tap at the end of the boost (3.6 mV inside the step), ff_hot 34.0 mV (9.3 mV inside).
The offsets are systematic and positive: +17 to +34 mV in the boost, +9 to +25 mV at the end.
In the boost the bleed-in exceeds the pull-down's share at most corners, so the pull-down
absorbs the rest and the split settles below 0.4 with the header off (operating point at tt,
boosted: x = 0.37, H at 0.88 V, header 34 fA, rail 24 mV above the tap). The quiescent offset
was not analysed further. Worst dip below the tap: 19.7 mV at ss_cold, the landing.
Before attempt 3 the same deck at tt gave min -28 mV, 82 mV at the end of
the boost and 288 mV at the end.

### Failures met in attempt 3 (run, cause, fix)

1. Cells at their metastable point on the entry deck (runs b_tt, b_ss_cold, b_ff_hot, a_ss_cold,
   a_ff_hot: at the active operating point VRET sat 18 to 80 mV under VDD, and once the bypass
   opened it fell at about 4 V/us before the boost began). Cause: the operating point fell back
   on gmin stepping (the generator alone needs it at ss_cold, and needed it at every corner
   while H had a pMOS clamp to VDD), and the .nodeset does not survive that. Fix: the same
   checkerboard as .ic as well, in the entry deck and in benches/ladder.sp and
   benches/startup.sp. benches/loop.sp (AC about .op) cannot take .ic; its operating point
   falls back on gmin stepping in every case at tt, so its array state is not assured (open).
2. The boost line fell slowly (run a_tt: with CBPB 0.5 pF and NB0 about 80 nA, the tail rose
   only 5 us after BOOST, and the rail had not moved by 8 us). And at sf_hot NB0 (L = 0.5 on
   G3, ratio to the reference set by short-channel effects) passed little: the pull-down ran at
   24 nA and the rail ended at 612 mV against 358 (run b_sf_hot). Fix: NB0 a BOOST-gated long
   nMOS stack in strong inversion.
3. The rail rose 40 to 80 mV above its code within 2 us of BOOST falling (runs c_tt, c_ss_cold,
   c_ff_hot; d_fs_hot +64 mV). Cause: the header carried the pull-down's boosted share (0.8 I_tb)
   and H could not rise as fast as that share decayed with BPB. Fix: the bleed-in XPBI, a copy
   of the same line, supplies that share and decays with it (runs h_*: no rise).
4. Phase margin 2.6 deg at tt, code 0 (loop bench, run dloop_tt) with H on the header's gate
   alone. Cause: the integrator at H crossed over above the proportional path's bandwidth
   2 N gm(pair) / C(VRET). Fix: XCHH, 1 pF from VDD to H (run hloop_tt: 69.9 deg worst of four).
5. The rail settled 45 mV above its code at fs_hot (run d_fs_hot, and the operating point):
   NH passed 3.5 times ML1's current against its 2.5 sizing, since at L = 1 the drain-induced
   barrier lowering with H at 0.54 V and D1 at 0.26 V adds 40 %. Fix: ML1, ML2 and NH at L = 2.
6. Larger pull-down ratios and a faster boost tail (run f_ss_cold: tail r = 1/2) undershot by 49
   mV at ss_cold; kept at r = 1/4.
7. The lvt pair's headroom at low common mode, hot, is small: at fs_hot, code 5, V(TAIL) is
   0.41 V against D1 0.29 V and OUT 0.33 V (operating point), so at code 0 (147 mV) the pair
   has no room above its diode loads. Not fixed (the ladder at fs_hot, below, shows the low codes).

### Versions in the runs below

The last change, XPBS (a pMOS switch on TQ3 that cuts the bleed-in at codes 8 to 15), came
after most runs. Runs named fin_* were made on cells/retgen.spice without XPBS; they hold for
the generator as it stood then at codes 0 to 7, and in quiescent retention at every code (XPBS
only acts while BOOST is high). Runs named fin2_* are of cells/retgen.spice as it stood then. The
entry runs i_* predate XPBS as well; at the trim codes (0 to 7) XPBS is on and only adds its
drop in the bleed-in's source: the entry deck at tt as it stood then (run fin2_entry_tt) gave min
281.3, end of boost 303.0, end 304.7 mV and 11.4 nA, against 280.7, 304.2, 304.8 mV and
11.4 nA before XPBS.

### loop (pm_deg, worst of four; limit at least 45 deg; schematic)

| corner | run | pm code 0 / 15, quiescent | pm code 0 / 15, boosted | pm_deg | ugf_khz | wall |
|---|---|---|---|---|---|---|
| tt | hloop_tt (before XPBS; bleed-in w=1.6, boost stack L = 40) | 71.7 / 86.4 | 69.9 / 107.0 | 69.9 | 1.85 | about 4 min |
| tt | fin2_loop_tt | 71.7 / 86.4 | 69.7 / 51.0 | 51.0 | 1.86 | about 3 min |
| ss_cold | fin_loop_ss_cold (before XPBS) | 66.4 / 90.9 | 61.5 / no loop gain | 0 | 1.58 | about 3 min |
| ss_cold | fin2_loop_ss_cold | 66.4 / 90.9 | 61.1 / 13.3 | 13.3 | 1.58 | about 3 min |
| ff_hot | fin_loop_ff_hot (before XPBS) | 87.6 / 86.3 | 86.8 / 83.8 | 83.8 | 2.08 | about 2 min |
| sf_hot | fin_loop_sf_hot (before XPBS) | 97.3 / 86.9 | 74.3 / no loop gain | 0 | 1.40 | about 2 min |
| ff_hot | fin2_loop_ff_hot | 87.6 / 86.3 | 81.5 / 70.0 | 70.0 | 2.08 | about 2 min |
| sf_hot | fin2_loop_sf_hot | 97.5 / 86.9 | 74.0 / 61.3 | 61.3 | 1.40 | about 2 min |
| fs_hot | fin_loop_fs_hot (before XPBS) | 92.5 / 85.3 | 100.1 / 120.4 | 85.3 | 3.31 | about 2 min |

"No loop gain" at code 15, boosted, 1.1 V (ss_cold, sf_hot): at that operating point the
lvt pair cannot pass the boosted tail (V(TAIL) 1.098 V at ss_cold), the pull-down's share fell
to some 30 nA and the bleed-in (45 nA) held the rail at 1.085 V, with the tail out of
saturation: the loop's gain at 1 Hz was -36 dB (ss_cold) and -51 dB (sf_hot). XPBS removes the
bleed-in there; the loop then regulates at ss_cold, code 15, boosted, but with 13.3 deg of
margin at 65 kHz (run fin2_loop_ss_cold): at that operating point the rail sits about 120 mV
under the tap with the header off (operating point of the generator alone), since the boosted
pull-up on H, a copy of the nominal boosted tail, exceeds 2.5 times the tail that the pair
can pass. Not fixed: it needs the input range at code 15, 1.1 V (the architecture's second
5T stage of opposite type, or a pull-up on H that follows the tail's actual current). The loop bench's operating point falls back on gmin stepping (failure 1 of this
attempt), so its array state is not assured.

### ladder (rows: lowest at most 200 mV; steps 30 to 50 mV; schematic)

| corner | run | lowest_mv | step_min_mv | step_max_mv | tail headroom 0 / 15 (mV) | output headroom 0 / 15 (mV) | wall |
|---|---|---|---|---|---|---|---|
| tt | fin_ladder_tt (before XPBS) | 193.4 | 36.5 | 40.2 | 583 / 111 | 49 / 254 | about 11 min |

The ladder bench was not run at ss_cold, ff_hot, sf_hot or fs_hot in attempt 3.

Per code (mV), tt: 193.4, 230.0, 266.4, 304.8, 344.7, 384.7, 424.7, 464.7, 504.7, 544.7,
584.7, 624.7, 664.8, ..., 785.1: every code 25 to 33 mV above (code + 4) VDD / 30, the same
systematic offset as on the entry deck. The output headroom at code 0 is the distance of OUT, a
diode now, from the pair's tail, less 100 mV.

### startup (entry 6 ms after the reference starts from zero current; schematic)

| corner | run | t_settle_us (max 10) | vret_min_mv / floor_mv | vret_end_mv / target_mv | i_gen_na | wall |
|---|---|---|---|---|---|---|
| tt | fin_startup_tt (before XPBS; code 3, where XPBS is on) | 3.11 | 285.7 / 240.0 | 289.4 / 280.0 | 5.84 | about 2.5 min |

i_gen_na is 5.84 nA at tt, 27 C, against 9.41 nA in the earlier table (that run retained at
code 4); the 5 nA stretch is at 37 C and was not run.

### State after attempt 3

- Entry [OP-1]: met at all five corners at their trim codes on the entry deck (within one step
  3 to 6 us after the bypass opens, never below one step under the code), with thin margins
  where the systematic offset adds to the boost (sf_hot 3.6 mV, ff_hot 9.3 mV).
- Quiescent hold at the end of 20 us: within one step at all five corners (+9 to +25 mV).
- Phase margin: met at tt (51.0 deg), sf_hot (61.3), ff_hot (70.0) and fs_hot (85.3, before
  XPBS); missed at ss_cold (13.3 deg, code 15 boosted).
- Ladder: all three rows met at tt (before XPBS).
- Start-up: met at tt (3.1 us); generator current 5.84 nA at tt, 27 C.
- Open: the pair's input range at code 15, 1.1 V, boosted (failure 7 and the loop table); the
  loop bench's operating point (failure 1); the systematic offset of +9 to +34 mV; the
  reference's start at sf_hot (failure 5 of the earlier attempts, untouched here).

### Not run in attempt 3

- startup at ss_cold, ff_hot, sf_hot, fs_hot and at 37 C; ladder at sf_hot and fs_hot; loop
  at fs_hot after XPBS; the macro benches (pattern, standby) with this generator;
  anything under mismatch or on an extracted tile.

## After attempt 3: the ladder at codes 8 to 15

The ladder bench on cells/retgen.spice as it stood then (with XPBS), 2026-12-25, schematic
(`signoff sim signoff/sram16x16.toml ladder --corner C`):

| corner | codes 0 to 7 (mV) | codes 8 to 15 (mV) | lowest_mv | step_min_mv | step_max_mv |
|---|---|---|---|---|---|
| ss_cold | 178.2 to 422.8, steps 33 to 37 | 429.8 to 679.7 | 178.2 | 7.1 (code 7 to 8) | 46.2 |
| tt | 193.4 to 464.6, steps 36 to 40 | 645.3 to 744.1, not monotonic | 193.4 | -9.8 | 180.6 |
| ff_hot | 198.9 to 497.3, steps 42 to 43 | 1232.7 to 1271.7 (near VDD) | 198.9 | -24.7 | 758.6 |

Codes 0 to 7, where every provisional trim code lies, keep their steps; codes 8 to 15 are lost
at tt and ff_hot. The run of attempt 3 before XPBS (fin_ladder_tt) held all 16 codes at tt, so
the loss came with XPBS or with the runs after it; the cause was not analysed. The ladder rows
stay pending with these figures.

## After attempt 3: start-up at ff_hot and sf_hot

The start-up bench at every corner, 2026-12-25, schematic (`signoff sim signoff/sram16x16.toml
loop startup -j 1`, and the same in the CI run of commit 449cf0f): settled in 2.68 us (tt),
4.08 us (ss_cold) and 3.07 us (fs_hot); at ff_hot and sf_hot the rail never came within a step
(the bench prints 160 us, its whole window). At sf_hot the reference stayed off (G3 at 72 mV,
generator current 1.0 nA): failure 5 of the earlier attempts, not fixed. At ff_hot the reference
started (G3 315 mV) but the rail settled at 255 mV against 303 mV, under one step below the code
(260 mV); the cause was not analysed. The pattern bench, whose generator starts from its
operating point, met at both corners (rail within 0.73 and 0.77 steps), so the fault lies in the
start from zero current. generator_startup stays pending with these figures.
