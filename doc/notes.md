# Design failures met on sram16x16, with cause and fix

Each entry: what failed, on which run, its cause and the fix. The blocks' own notes are in
doc/notes/ (cell, periphery, generator); this file keeps the whole macro's and the project's.

## Whole-macro benches

- **Macro ground left floating in the benches.** read at tt, 0 C (`signoff sim
  signoff/sram16x16.toml read --corner tt`): every Q sat at 0.07 to 0.19 V through all reads
  and the measurement found no falling edge; the same run at 70 C gave figures. Cause: the
  generated macro benches connected the macro's VSS port to a bench node named VSS that nothing
  tied to ground, so the whole macro floated on junction leakage about 0.1 V above the buffers'
  and flip-flops' ground. Fix: scripts/gen_benches.py connects the macro's VSS to node 0 in
  every macro bench.
- **A macro pin probed as an inner net.** read at tt: ngspice stopped with "no such vector
  xdut.VREF". VREF is a pin of sram16x16, so its net is the bench's VREF. Fix: the bench saves
  v(VREF).
- **Whole-macro transients too slow for CI.** read at tt, 1 us of the deck: 26 128 circuit
  equations, about 60 s to expand and parse the kit's models, and about 200 ms a timepoint with
  the default sparse solver on a loaded machine; at the pattern bench's 5 ns print step with
  interpolation (17 000 forced points) one corner would have taken well over an hour. Cause:
  device evaluation of about 5 000 BSIM4 instances dominates each Newton iteration (load 15 ms
  an iteration), and the fixed step forced points through the 20 us sleeps where nothing moves.
  Fix: KLU (about 60 ms a timepoint, three iterations a point), and the pattern bench bounds the
  step at 50 ns without interpolation, so the sleeps and the counted entry take long steps while
  the accesses follow the truncation error and the sources' breakpoints.
- **PWL times rounded to six digits.** The first generated decks wrote edge times with %g, so
  edges 0.2 ns apart in a 80 us bench fell on one time and ngspice rejected the source. Fix:
  times are written with nine significant digits.
- **Kit resistor instantiated as a primitive.** `rvref VREFS VREF sky130_fd_pr__res_high_po_0p35`
  was read as an R element with a model name; the kit's resistors are subcircuits and need the X
  prefix. Fix: `xrvref ... sky130_fd_pr__res_high_po_0p35 l=11`.
- **The simulator's gmin held retention.** With ngspice's default gmin (1 pS on every node),
  the cell bench read 73 mV of hold SNM for a cell that has none, and the generator's taps sat
  up to 240 mV off at ss, 0 C: 1 pS at 0.3 V is about 0.3 pA, far above a pull-up's
  femtoamps or the ladder's 0.2 pA. Cause: gmin stands in parallel with every junction. Fix:
  every macro and generator bench sets `.option gmin=1e-15`, the cell benches 1e-18 (the cell's
  and the generator's design notes have the runs).

## Retention

- **The cell's well on VDD: no hold margin.** With VNW on VDD the pull-ups sit under 0.6 to
  0.9 V of reverse body bias in retention; at a 0.28 V rail the first cell's pull-up passed
  about 1 fA against its pull-down's 2.6 fA off current and the cell held nothing (tt, 27 C,
  once gmin was small). Fix: the cell resized for weak inversion with VNW on VRET at every
  level (top, array, generator benches); the cell's design notes have the sizes and runs.
- **The trim register took TRIM at the entry edge.** pattern at tt
  (`signoff sim signoff/sram16x16.toml pattern --corner tt`, 26 min): trim_moves = 1; TQ3 went
  to 1 at the first entry edge, so the register held code 11 through the first sleep against
  the bench's 3. Cause: the register loaded while RDY = 1, and RDY is still 1 at the edge that
  takes RET; the bench inverts TRIM3 from the setup time before that edge. Fix: rtl/seq.sv loads
  TRIM only at an edge with RDY = 1 and RET = 0 (RET wins over a trim load as over an access);
  the datasheet says so.
- **Boosted entry drops the rail to 0 V and loses data.** Same pattern run: errors = 8, all in
  the read of row 15 after the second sleep; VRET fell to -28 mV in the entry and stayed near
  30 mV from 55 to 60 us before it climbed back to its code. Cause: in the boost the
  generator's boosted bleed sank more than its header could source with the header's gate at
  the level shift's floor (the generator's design notes, failure 3). Fix: the generator's
  output stage (its design notes, third attempt).

- **RET at its setup limit is missed at ss, 1.1 V, 0 C.** pattern at ss_cold in the CI run of
  commit 449cf0f (`.ci/run`, `signoff run signoff/sram16x16.toml -j 6`): errors = 16, all in row 5
  after the first sleep, trim_moves = 1 (the register took code 12 at the first entry edge), rail
  minimum 235 mV against a floor of 257 mV. The bench presents a write of row 5's inverse and an
  inverted TRIM3 with RET at that edge, all 3 ns before CLK rises (the datasheet's setup). Both
  the write and the trim load went through, so at that corner RET did not reach the qualifiers
  (WRQ = EN & WE & RDY & !RET) and the trim register's load enable before the edge. This is
  inferred from the two outcomes; the delay from the RET pin through the sequencer's kit gates
  at that corner was not measured. The same run met at tt, ff_hot, sf_hot and fs_hot. Fixed
  at 08ad568: the retpath bench timed the path (RET needed 6.13 ns of setup, synthesis having put
  it two to three slow kit gates deep); RET now reaches each thing it stops through one kit gate
  and the trim register loads through a clock gate enabled by NOR2(RET, !RDY), which leaves
  2.06 ns of least setup at ss_cold; pattern at ss_cold then gave 0 errors, trim_moves 0, rail
  minimum 270.5 mV (the periphery's design notes, the sequencer's RET paths).

- **Standby at ff_hot read lower than at tt, 37 C: the figure was integration ringing.**
  standby at ff_hot, 70 C on the bench of 02d2edc (`signoff sim signoff/sram16x16.toml standby
  --corner ff_hot`): 4.0 nA in all, with the sequencer at -1.8 nA, the header at -1.9 nA and the
  decoder at -1.1 nA, averaged over 80 to 100 us after the entry. Cause, two traps at once:
  under trapezoidal integration (ngspice's default) with long steps in a quiet circuit, i(vdd)
  and every part's ammeter alternated sign at every timepoint (+-5.15 uA on i(vdd), +-2.07 uA
  on the sequencer's), so the 4.0 nA was the residue of the alternation, not a current; and the
  boosted bias lines, the gated VDDP and the floating bitlines are still settling 100 us after
  the entry. Fix: the macro benches integrate with `method=gear`; standby retains 2 ms with a
  1 us step bound and takes its figure from the last of two successive 200 us windows, which
  must agree within 5%, every part positive; scripts/measure.py refuses a record that turns at
  more than half its points by more than its mean (tests: the two standby cases). The run at
  2870779 (`signoff sim signoff/sram16x16.toml standby --corner ff_hot`, schematic): 9.48 nA
  then 9.46 nA in the two windows (0.14% apart), array 0.67, generator 7.58, sequencer 0.84,
  header 0.28, decoder 0.054, sense amplifiers 0.030 nA; the 200 us window means fall from
  15.1 nA just after the entry through 11.4, 8.8 and 9.8 nA to within 1% of the end from 1.0 ms
  on, and no window turns at more than 9% of its points. At tt, 37 C (`standby --corner tt --at
  temp=37 --samples 0`, same commit) the bench of 02d2edc had read 36.0 nA with the sequencer
  at 22.1 nA, also a residue; now 5.26 then 5.24 nA (0.4% apart), generator 5.17, array 0.021,
  sequencer 0.013, header 0.008, decoder 0.021, sense amplifiers 0.007 nA, all positive. The
  smallest parts still drift by more than 5% a window at 2 ms (the header 0.011, 0.009, 0.008 nA
  in the last three) while the total holds: the rule is on the total, and every part's sign.

- **The rail judged only at the end of a 20 us sleep.** pattern judges VRET over the last
  10 us of each 20 us sleep, and met at every corner; the rail's slow excursions come after
  that (the design review's RV-2: at ff_hot and sf_hot, 2 ms sleeps took it 3.4 and 7.4 steps
  under its code, hundreds of microseconds into the sleep). Cause: the quiescent loop and the
  floating nodes move over milliseconds, which the 20 us bench ends before. Fix: the long
  retention bench (`make long-retention`, outside CI): the checkerboard and its inverse each
  written, retained 2 ms at a 1 us step bound under gear and read back, with the rail's minimum
  from the bypass opening to the wake and its maximum over the sleep printed beside code less
  and plus one step. At tt, code 3 (target 280 mV, floor 240, ceiling 320 mV), at 2870779
  (`signoff sim signoff/sram16x16.toml longret --corner tt --samples 0`, the target's command
  at one corner; schematic; 48.9 min, 31 567 timepoints): errors 0, minimum 259.3 mV about
  1.05 ms into the first sleep (262.5 mV, 0.71 ms into the second), maximum 307.3 mV at the
  entry, 288 and 292 mV at the end of the two sleeps (rail_err_steps 0.29). The other corners
  wait for the generator's redesign.

- **Hold SNM lost at sf_hot under mismatch.** The CI run at 5e2457d: hold_snm 29.40 mV at
  sf_hot, sample 13 of 30 (limit 30 mV), the rail at code trim_code - 1 standing 295 to 328 mV
  against 330 mV. Cause: the current-mode generator has no integrator and its zero-error point
  (a net source of half a tail) lay under the array's hot load, while the ladder's own mismatch
  put sample 13's tap 24.5 mV low and the ladder sags 8.6 mV at sf_hot by its n-wells' leakage.
  Fix: the header at 7 units (f0b36dc); that alone left the rail 1.10 steps high at code 0,
  fs_hot (the pair in triode there), so the OTA's loads went to 2 units with their mirrors
  (e3c7988). hold_snm worst 33.59 mV at sf_hot, every other row of the generator met (the
  generator's design notes, "The hold SNM repair").

- **The tap took a second to follow a TRIM load or a power-up.** startup_ramp and a TRIM-step
  copy of the retention bench (schematic, commit 4ab77da; the design review, RV-7): 6 ms after
  power-up the tap SEL was 145 to 279 mV short of its code at tt, ss_cold and sf_hot and the
  rail in the following retention sat under its floor; after a step from code + 1 the tap
  stayed 1.08 steps high for milliseconds at ss_cold (time constant about 0.2 s), so a trim
  walking down would have retained each code at a higher one. Cause: the ladder's own current
  (0.2 pA at ss, 0 C) charged the 1.25 pF hold capacitor to VSS, and nothing else moved it.
  Fix: the hold capacitor is a capacitive divider matched to the ladder (30 MIM units on SEL,
  code + 4 of them on VDD through TQ), so SEL moves with TQ and VDD by charge; no wait
  (settle_trim, settle_ramp).
- **The divider's first size let the unsettled ladder drain the tap after a power-up.** The
  design review of the tap's capacitive hold (GR-7; its scratch deck of a 10 us ramp with the
  first TRIM load at 10 ms, ss_cold, at ac2b29b): with 43 fF units (1.3 pF) SEL sat 0.37 step
  low at the load and 0.40 step low 20 to 100 ms later. Cause: the ladder's nodes power up far
  under their DC values (87 mV at T10 after 10.5 ms) and settle over a second; through the
  selected tap they drain SEL's charge meanwhile. Fix: 162 fF units (4.9 pF): 0.10 step at the
  load, 0.12 step at worst (same deck, 9ebd9ee's cell).
- **The divider's bottom plates moved slowly at ss, 0 C.** settle_ramp at ss_cold (9ebd9ee):
  SEL was still more than 0.25 step from its new code 0.4 us after the TRIM load, the minimum
  inverter (L = 0.5) driving 1.3 pF of bottom plates. Fix: W = 1, L = 0.15 drivers (retgen_drv).
- **A rail capacitor against the entry undershoot starved code 15 at ss_cold.** retention at
  ss_cold with 2 pF of MIM added on VRET (872146d; `signoff sim signoff/sram16x16.toml
  retention --corner ss_cold`, schematic, 383 s CPU): rail_err_steps 3.70 at code 15, the rail
  at 931 mV as the boost ended (6.4 steps above its code) and still 3.7 steps high 10 us later;
  the trim code and code 0 held (0.50, 0.67). It had removed the undershoot at every corner in
  short entry runs. Cause: at code 15, 1.1 V the input pair's tail leaves saturation when
  boosted (signoff/pending input-range-code15-boosted), so the boosted pull-down sinks only
  about 5 x 16.5 nA, which takes about 15 us to move 3.1 pF by 0.4 V, longer than the 12 us
  boost. Fix: taken out again (5fa04c2); a rail capacitor needs the boosted tail restored at
  the upper codes first (the generator's design notes, the entry's undershoot).

- **The entry counter miscounted on the gated clock at ss, 0 C.** The CI run started at
  e2dbed3: retention at ss_cold, code 15, gave no value; BOOST stayed high after the bench's 26
  clock edges. A copy of the deck with the counter's bits saved (d211b91) read 3, 11, 19, 3, 31,
  7 at successive microseconds while every gated clock edge arrived. Cause, as far as shown: the
  sequencer's clock gate, one sky130_fd_sc_hd__dlclkp_1 driving nine flip-flops and the trim
  register's clock gate, gives a slow edge at ss, 1.1 V, 0 C; with a dlclkp_4 in a scratch copy
  the counter counted right (1, 5, 9, ... 23) and BOOST fell on time. Fix: the gate is a
  dlclkp_4 in rtl/seq.sv (with the input timing below); seq_timing counts the 24 boosted clocks
  at every corner.

- **The sequencer's input timing failed at ss, 1.1 V, 0 C once its cells carried junction
  areas.** The benches had simulated the sequencer's kit cells from the kit's plain netlist (no
  ad, as, pd, ps, no wires), and no bench moved EN or WE at their setup before an access or RET
  and TRIM at their holds. seq_timing (each input at its setup and hold at the pins, the
  complement outside; the cells extracted from the kit's layouts) at ss_cold on the sequencer of
  fc2e138: 16 checks failed at the datasheet's 3 ns, no access started at any access edge, the
  trim register took TRIM's next value at its 6 ns hold (its clock 7.95 ns after CLK), and with
  the clock stopped in retention RET rising 3 ns before the next edge did not stop the gate.
  Causes: about 1 ns a kit stage there, WE to RDQ 3.78 ns through a NAND3B's inverted input and
  a NOR2, and the 1x clock gate's slow edge (GCLK 3.45 ns after CLK). Attempts: (1) a 4x clock
  gate, a NAND2 enable and the qualifiers as NOR3s: the holds held, but a NOR3's rising output
  took 2.6 ns (three high-threshold pMOS in series): 11 checks failed; (2) the qualifiers as an
  inverter, a NAND4 and an inverter: WE to RDQ 2.8 ns, still too late for timing's qualifier
  latch at 3 ns, and the clock gate's own latch needs about 2.5 ns of setup: 11 checks failed.
  Fix: (2) kept, and the datasheet asks 6 ns of setup of EN, WE and RET (TRIM 3 ns; holds 3 ns
  and TRIM 6 ns): every check holds at all five corners, and with each figure 1 ns shorter
  (seq_timing and seq_timing_margin, `signoff sim` at the commit that made them).

- **The clocked standby read half the sequencer's current.** standby_clk (the whole macro,
  CLK at 10 MHz in retention) ran the sequencer on the kit's plain netlists: 51.37 nA of its
  76.05 nA at ff_hot (93018f4). With the cells extracted from the kit's layouts, the same
  macro run went 131 minutes at ff_hot without finishing. Cause: no junction areas and no
  wires, so each clock moved about half the charge. Fix: seq_standby_clk runs the sequencer
  alone on both netlists side by side (106.07 against 50.83 nA at 0953045): the macro comes to
  131.3 nA, and row standby_clocked_seq holds the extracted sequencer to 125 nA.

- **After a slow supply ramp the generator's reference stayed off.** settle_ramp at sf_hot,
  10 ms ramp (9ebd9ee): the rail in the first retention fell to 117 mV (floor 330 mV); the
  reference's G3 sat at 84 mV and only started by itself about 20 ms after the ramp; at the
  crossing sf, 1.1 V, 0 C it never started (make crossings at 5e2457d). Cause: the start-up's
  SK (two ladder steps of gate drive) loses to NK's leakage unless a fast ramp couples K up.
  Fix: a boosted start-up, a 1/300 copy of PBB pulling K up during BOOST (XSKB, 08edd28); the
  first entry starts the reference, a running one keeps K under 4 mV (settle_ramp at every
  corner; startup at that crossing).
- **The settling rows could not fail.** The settling benches' record ends 0.3 ms (settle_trim)
  and 2 ms (settle_ramp) after the boost, shorter than their rows' 1 ms and 10 ms, so a tap
  still off its code at the end read as the last point's time and met the row. Fix: a tap
  still outside a quarter step at the record's end reads 1e6 us (tests/test_settle_bench.py).

- **The ladder's lowest code sat over 200 mV at ss, 1.3 V, 0 C.** Row ladder_lowest_crossings
  (the ladder at 1.1 and 1.3 V, 0 and 70 C with tt, ss and ff) at 57b49f2: 201.87 mV. The
  specification's corners pair slow with 1.1 V only, and make crossings ran no ladder. Cause:
  the generator's standing offset at code 0, +28.5 mV there against a 43.3 mV step (copies of
  the run deck at code 0: the output stage's 7:5 ratio with almost no load 12.1 mV, the tap's
  own error 6.6 mV, NH's drain-induced copy error 5.7 mV, the pull-down's copy 2.2 mV, the rest
  1.4 mV). The tap's error is the selector's junctions leaking some 16 fA net into the selected
  path against a ladder element's 0.27 pA; NH's grows with H, that is with VDD. Attempts:
  (1) ML1 and NH at L = 4: 199.3 mV, but the loop's phase margin at tt fell to 42.3 deg (at
  least 45); (2) the ladder element at W = 2.5 with PD and the header hvt: 197.5 mV, but the
  boosted entry's dip grew by more than a tenth at fs_hot (0.69 to 0.78 step at the trim code,
  0.53 to 0.64 at code 0) and ff_hot (code 15 0.50 to 0.56), a listed miss (entry-undershoot)
  made worse: left out; (3) the ladder element at W = 3 alone: 198.5 mV, the loop and the
  entry as before or better. Single runs at ss, 1.3 V, 0 C on the way: W = 2.5, 4 and 5 alone
  199.3, 200.9 and 203.5 mV (other model bins); ML1 and NH at L = 2 with W = 2.5 198.3 mV but
  48.5 deg at tt. Fix: (3). The same runs found the ladder's worst crossing at sf, 0 C (not in
  the row): 220.9 mV at 1.3 V before (3), 207.4 mV after (signoff/pending: ladder-sf-cold).

## Simulation

- **A second transient in one seq_timing deck never finished.** The first seq_timing deck ran
  the datasheet's figures and the margin's in one .control loop (alterparam, reset, tran); at tt
  and ss_cold the log ended after the second run's operating point and signoff took no figure
  from the run. A loop over words (`foreach run datasheet margin` with `if $run eq margin`) had
  also applied the margin's values in the first pass: ngspice compares vectors, not words. Cause
  of the lost second run not found. Fix: two decks, seq_timing and seq_timing_margin, one
  transient each after the buffers' delay run; the margin case alone ran to its end.

- **The step control did not see the sense amplifier.** read at ss_cold, 0 C (`signoff sim
  signoff/sram16x16.toml read --corner ss_cold`): "no falling crossing" for Q0; the read of
  row 0 (all 1s) gave Q0 = 0 although RBL0 stood at 1.10 V against VREF 0.85 V when SAE rose. A
  copy of the bench saving the StrongARM's nodes showed the simulator taking 0.45 ns steps
  through a decision that takes about 0.1 ns: P fell first (the right side), but within one
  step both outputs were halfway down and OP won. Cause: ngspice judges a step's truncation
  error against chgtol = 1e-14 C, and a latch node holds about 1 fF x 1 V = 1e-15 C, so its
  error never counted. Fix: the macro benches set `.options chgtol=1e-16`; the same copy then
  took steps of about 0.08 ns through the decision and read 1, and the whole run had 1.5 times
  as many steps (6078 against 3984 points). The sense amplifiers' bench ran at a fixed 20 ps
  step then; it now sets the same chgtol with a 50 ps bound (Flow, "CI ran past its 7200 s").

- **The sequencer's counter rang at its own gated clock.** retpath's wake check at tt on the
  sequencer of 91d3a8d (a copy of the bench holding only the wake run, trapezoidal, 10 ns
  bound, counter bits written out): the boosted entry counted 20 clocks, not 24, and BOOST
  fell at edge 30: the count went from 7 to 12 at edge 18, bit 2 dipping to -0.44 V at a
  0.8 ns step just after the gated clock's edge and landing high again. A gate-level Icarus
  run of the same netlist counted 24; the same deck with `method=gear` counted 24 and held
  every check (192 s wall); the sequencer before the clock gate counted 24 under trapezoidal
  integration. Cause: GCLK rises inside the sequencer, 0.6 ns after CLK at its pin, so no
  source breakpoint falls on the flip-flops' switching, the step control took 0.4 to 0.8 ns
  steps through it and trapezoidal integration carried the error on undamped. Fix: retpath
  runs with gear (the macro benches already do).

- **Currents read from a trapezoidal transient were its ringing.** The standby entry under
  Retention; and active at tt on the bench of 02d2edc: its idle window alternated at every one
  of its 400 points by 100 to 300 nA around the printed 9.87 nA. Cause: trapezoidal
  integration carries a capacitor's current error from step to step undamped, so a quiet
  circuit on long steps rings in its branch currents while its voltages stay right. Fix: the
  macro benches and sa integrate with `method=gear`; idle and standby currents come from two
  successive windows that must agree within 5%, and scripts/measure.py refuses a window whose
  points turn at more than half of them by more than its mean. active at tt at 2870779
  (`signoff sim signoff/sram16x16.toml active --corner tt`, schematic): idle 9.868 then
  9.863 nA in two 4 us windows, point-to-point swing 0.0001 nA (numerical noise, far below the
  mean); 9.87 nA already from 7.5 us on; 1.474 pC a write, 1.775 pC a read, 0.172 uA average
  (0.175 uA on the trapezoidal bench). The generator's start-up bench still reads i_gen_na
  with trapezoidal integration over one 10 us window 150 us after the entry (5.84 nA at tt,
  with the array's share at -0.048 nA), which is the generator's to change.
- **Gear in place of trapezoidal with chgtol 1e-16: shown on the old and new decks.** Gear
  with the default chgtol (1e-14 C) moved read access at ss, 1.1 V, 0 C from 9.58 to 9.83 ns
  (2.6%; "signoff and ngspice on this machine: what is known"), so the latch's charge still
  needs a tighter chgtol. Gear with 1e-15 C keeps every decision compared (read at ss_cold,
  sa at ss_cold and ff_hot, pattern at tt: "CI time of sram16x16", Old and new settings, with
  runs and timepoints), read access within 0.8%, in fewer timepoints than trapezoidal with
  1e-16 C; but sa's VREF kickback at ff_hot reads up to 2.1 mV (20%) lower under gear, a
  printed figure no row judges, not yet settled by a finer step. Gear with the default chgtol
  in pattern, tried for CI's time at ss_cold: 48 errors against 16 (8 wrong bits in each read
  of rows 9 and 11 besides row 5), so the latch still needs 1e-15 C under gear ("CI time of
  sram16x16", Proposals).

- **A looser truncation-error factor left a StrongARM undecided.** sa at ff_hot, samples 1 to
  30, with `.options trtol=20` (ngspice's default 7) for CI's time: sample 13 made one wrong
  decision, a Q that never reached VDD/2 (tsa 11.9 ns), where the default decides all 30 right.
  Cause, as far as the run shows: the latch stayed near its balance point; an implicit step
  long against the regeneration's time constant damps the growing mode instead of following
  it, and the looser factor lets the step grow there (no finer run of that sample was made to
  show it). Fix: sa keeps the default; pattern and standby take trtol 20 with every decision
  and figure kept at every corner that their rows name (read went back to the default, next
  note; "CI time of sram16x16", Truncation-error tolerance).

- **trtol 20 in read turned the planted fault's run at 70 C into a wrong read.** The CI run of
  c7b4357 (read at trtol 20): under the planted fault (the SAE delay chain loaded), read at
  ss_cold, 70 C left Q0 at 0 through the third read, a read of row 0's 1s, though SAE rose with
  RBL0 at 1.153 V against VREF at 0.852 V; the measurement gives no access time for a wrong word,
  and signoff's fault check counts a run without a value as a failure to catch the fault (at
  0 C it read 27.2 ns, over the 20 ns limit). At ngspice's default the same faulty read gave
  19.36 ns at 70 C and 26.68 ns at 0 C (the CI run of bb6c0b3). Cause: not read further; it
  is a decision of a sense amplifier under trtol 20, as in the sa bench above. Fix: read keeps
  the default. pattern keeps trtol 20: every read but the first after a wake flips every Q
  (the rows are read 15, 0, 1 ... 14, each the inverse of the one before), so there a latch
  that does not decide leaves a wrong bit, which is counted; in the first read after a wake
  the Qs start at 0 (SLEEP clears them), so an undecided latch would pass there for the eight
  bits that read 0. pattern read every bit right at every corner under trtol 20.

- **Every point of the hold-SNM sweeps was a fresh operating point.** snm at tt (f0b36dc,
  `rusage` on a copy of one sample's deck): 48 138 Newton iterations a sample, 194 of the 236
  sweep points in dynamic gmin stepping; `.options itl2=400` changed nothing. Cause: signoff's
  start-up file sets `ngbehavior=hsa`, under which ngspice 45 solves each point of a dc sweep
  from the junction start instead of from the point before, and from there plain Newton does
  not reach the generator's operating point (the OTA's load D1 14 mV off already failed).
  Fix (93ab4b4): the bench takes seven of the generator's levels from its first operating point
  and reloads the deck with them as nodesets, which ngspice holds only through each point's
  first iterations; about 3 times faster a sample, the same worst figures at tt and sf_hot and
  within 0.12 mV at fs_hot ("CI time of sram16x16", The hold-SNM bench's sweeps). The run showed
  the generator's rail landing up to about 1 mV apart by the solver's path at sf_hot and fs_hot
  (signoff/pending, generator-dc-path).

- **The generator benches stepped over the entry undershoot.** retention, ladder and startup
  printed the rail's minimum after the bypass opens 20 to 60 mV above the floor at every corner
  (retention at tt: 281.4 mV against 240 mV), while the macro's pattern went under it at tt,
  ss_cold and sf_hot. Cause: nothing in those decks bounds the step during the rail's fall
  (about 1 V/us) but the 1 us bound, so gear stepped over the 60 to 150 ns undershoot; the same
  deck bounded at 10 ns reads 219.5 mV at tt. Fix: the benches enter through the sequencer
  (46a4980) and bound the step to 20 ns for 8 us from the entry edge with a train of PWL
  corners (at tt 229.9 mV, against 229.8 mV with 10 ns corners and 229.9 mV at a 10 ns global
  bound); the undershoot itself stays open (signoff/pending entry-undershoot).

## Flow
- **The stretch rows' standby was refused in a CI run.** The CI run started at e2dbed3:
  standby at tt, 37 C, with the clocked windows, exited with "i(vm_arr) alternates from point
  to point": the array's current there, 28 pA, is under the solver's current resolution and
  its points alternated, so the stretch rows got no value. Fix: the clocked windows in a bench
  of their own, standby_clk, for the row at ff_hot (d211b91; standby at tt, 37 C 8.73 nA).
- **Four long-retention runs ended without a figure.** longret at db4e281, five or six macro
  runs at once: ss_cold and sf_hot were stopped by the bench's 90-minute limit; tt and fs_hot
  were stopped for CI. Fix: the limit is 150 minutes; signoff/pending long-retention-corners.


- **CI ran past its 7200 s.** The CI run of 449cf0f spent 6904 s in the spec check alone and
  did not finish; a `.ci/run` here took 143 minutes. Cause: the five pattern runs hold five of
  the six jobs for 50 to 60 minutes, and the rest queued behind them: the sense-amplifier
  samples at a fixed 20 ps step (4700 steps, about 60 s a sample, 150 samples), standby and
  active writing all sixteen rows before measuring (half their run), the ladder's 50 ns step
  bound through 16 codes of 33 us, and a flip-flop of 26 devices on each Q of every macro
  bench (a tenth of a pattern run). Read from ngspice's `rusage` on copies of the decks: the
  setting-up of the kit's models is not the cost (36 s of a pattern run with signoff's start-up
  file); with chgtol 1e-16 the macro takes 2.2 times the steps of the default chgtol, but that
  setting stays (Simulation, below). `method=gear`, `bypass=1` and `itl4=40` changed nothing or
  ran slower: a quarter of the steps are rejected by the truncation error, not by Newton.
  Fix: the sa bench steps at chgtol 1e-16 with a 50 ps bound (errors 0 and the same ranges of
  margin, kickback and decision time at ss_cold as the 20 ps runs: about half the time);
  standby and active start from the checkerboard as the cells' state (pattern benches the
  writes); the ladder bounds its step at 200 ns (codes 0 to 7 within 0.02 mV of the 50 ns
  bound at tt; codes 8 to 15, which do not settle, move); read bounds it at 10 ns (9.581 ns
  against 9.581 ns); each Q drives the flip-flop's input inverter, the only device that D
  reaches.
- **CI ran past its 7200 s again.** The CI run of 2cc326b did not finish within CI's 7200 s
  (the CI run of 5e2457d had passed in 6716 s). Cause: the pattern runs had grown to 54 to 64
  minutes a corner under CI's load, and the generator's benches (ladder, retention, loop,
  startup) each carried the whole 256-cell array, 2112 devices beside the generator's 185, as
  the rail's load: about 680 CPU-minutes in all, 114 minutes on six slots before the planted
  fault. Fix (988e73e): those benches load the rail with one tile and 15 times its current,
  which is the array exactly while every bit and row line is at 0 V and no mismatch is drawn
  (ladder 521 s to 16 s at tt, figures the same to 0.005 mV but for 0.66 mV at code 15); and
  pattern runs with bypass, 30% faster with the same bits at every corner and a rail error up
  to 0.054 step larger ("CI time of sram16x16", The array load and pattern's bypass); then read
  and standby run with bypass (the same bits, t_access 5 to 10 ps shorter, standby 0.01% more)
  and sa with a 100 ps bound and bypass (the same decisions over 30 samples at ss_cold and
  ff_hot; figures read at points, such as the VREF kick, move by up to 2 mV). The CI run of
  988e73e showed the tail: under the locked order of rows, the stretch rows' standby at tt,
  37 C runs last and alone (over 30 minutes without bypass, 17.9 with). CI still needs about
  100 minutes, over its 60 (signoff/pending, ci-time).
- **CI ran past its 7200 s a third time.** The CI run of 7277050 did not finish within CI's
  7200 s. A `.ci/run` of the same commit here (fresh clone, empty HOME, 2026-12-27 from
  01:58 UTC, stopped after its pattern runs) showed why: the five pattern runs took 60.5 to
  68.1 minutes (45.9 to 52.2 in the CI run of 988e73e, the same decks and the same figures to
  the last digit), so the machine ran about a quarter slower than the day before, and the
  benches that start from a written array spent minutes in their operating point. Causes,
  read from ngspice's `rusage` on copies of the decks: (1) an `.ic` or `.nodeset` on many
  nodes makes each Newton step of the operating point cost about a second (345 steps in
  345 s with the array's 512 nodes set, against 29 s for the whole set-up and operating
  point without them): standby, active and sa set the array's state so, and standby and
  active spent 6 to 15 minutes in their first operating point; (2) a subcircuit parameter
  that reaches a kit device (`w={wp}` in the decoder's and the timing block's gates) makes
  ngspice expand each instance on its own, in a time that grows with the square of their
  number (sa's netlist: 17 s to read, 5 s without). Fix: the array's state through switches
  of 1 kOhm that open at 1 ns (c8491a3 and 23311b2: the same figures, read at ss_cold 9.6335
  against 9.6367 ns, standby at ff_hot 14.061 against 14.061 nA, active 0.17441 against
  0.1743 uA, a sense-amplifier sample the same to 0.1 ps); every gate with fixed sizes; read
  starts from the written array, and read and active bound their step at 50 ns, where the
  bound alone had set two thirds of active's points (14ea0fc). Standby's sleep at a 5 us
  bound (the same commit) read ff_hot right (14.061 nA), but at tt, 37 C the periphery
  header's current alternated from point to point (swing 19 pA about a mean of 9.9 pA) and
  scripts/measure.py refused the run; standby keeps its 1 us bound. The pattern runs, the
  bound under any schedule, are unchanged (signoff/pending, ci-time).
- **Seven macro runs at once ran out of memory.** A `signoff sim` of the read bench beside a
  `signoff run -j 6` was killed by the kernel (ngspice exit code -9; the kernel log names the
  out-of-memory killer). Cause: each ngspice run of a bench that holds the macro keeps about
  3.5 GB resident (the kit's models are instantiated per device, some 3000 devices), and the
  machine has 24 GB. Fix: `make` and CI run signoff with `-j 6` (six macro runs at once held
  21.4 GB with 2.5 GB free); work runs beside a full run keep the total of macro runs at six.
  Once every gate carried fixed sizes (c8491a3) a macro run kept 3.11 GiB, and seven at once
  (the five pattern runs of the CI run at bb6c0b3, a long-retention run and standby) left
  1.24 GiB free; scripts/jobs.sh counts 3.2 GiB a run and keeps 1 GiB, seven jobs here.
