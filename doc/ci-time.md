# CI time of sram16x16

What CI spends its time on, bench by bench, and what each change of integration method, step
bound or tolerance did to the figures and to the time. Every figure here is from the schematic
(transistors with estimated wire loads, the sequencer as the kit's cells). Wall times are one
ngspice thread (`set num_threads=1`, `signoff sim ... -j 1`) on the shared 8-core machine, with
the load average printed beside each; the machine ran two other designers' simulations at the
same time, so a wall time here is an upper bound of the same run on a quiet machine. A run's
wall time is from its ngspice log's creation to its last write; timepoints are the accepted
points of its transients (the data file's rows; every macro bench writes without
interpolation).

## What CI runs

`.ci/run` runs `signoff run signoff/sram16x16.toml -j N` with N from scripts/jobs.sh (six slots
until bb6c0b3, when a macro run held about 3.4 GB; seven after it, at 3.11 GiB). signoff starts the rows' runs in the order of the locked limits file's rows: the five
pattern runs first, then read, snm, wm, standby, active, ladder, loop, startup and sa last; the
planted fault reruns read_access. A run that two rows share (pattern_typical and pattern at tt;
the two standby stretch rows at tt, 37 C) is made once.

Runs per CI and one-thread wall time a run, all `signoff sim signoff/sram16x16.toml BENCH
--corner C -j 1` on 2026-12-26. "new" is the decks and cells of 2870779, as they stand (the
runs were made from that commit to e0bece7, and the later commits changed no deck but for a
comment line of sa's). Load: the machine's one-minute load average at the run's start and end (8 cores).

| bench | runs in CI | one run (corner, run) | timepoints | wall a run | load | CPU-minutes in CI |
|---|---|---|---|---|---|---|
| pattern | 5 (one a corner) | tt, new | 28 532 | 51.3 min | 6.3 to 7.2 (up to 10 between) | 256 |
| read | 2 + 2 (the planted fault reruns read_access) | ss_cold 0 C and 70 C, new | 3 359; 3 210 | 5.7 min; 4.8 min | 2.7 to 6.3 | 21 |
| snm | 150 (30 samples x 5 corners) | ss_cold, samples 1 to 3 | about 270 a sample | 38 s a sample | 8.0 to 7.5 | 95 at ss_cold's rate |
| wm | 60 (30 samples x 2 temperatures) | ss_cold, samples 1 and 2 at 0 and 70 C | 9 014 | 9 s a sample | 7.5 to 7.3 | 9 |
| standby | 2 (ff_hot; tt 37 C for both stretch rows) | ff_hot; tt 37 C, new | 5 714; 6 166 | 9.1 min; 26.6 min | 2.7 to 6.7; 6.7 to 10.0 | 36 |
| active | 1 | tt, new | 6 133 | 8.9 min | 7.2 to 7.1 | 9 |
| ladder | 5 | tt | 16 x 268 | 7.4 min | 6.2 to 7.0 | 37 |
| loop | 5 | tt | 4 x 161 | 0.9 min | 7.3 to 7.5 | 4.5 |
| startup | 5 | tt | 3 463 | 2.6 min | 7.5 to 6.2 | 13 |
| sa | 150 (30 samples x 5 corners) | ss_cold, samples 1 to 30, new | about 1 970 a sample (two transients) | 51 s a sample (25.5 min for 30) | 2.7 to 9.4 | 127 at ss_cold's rate |
| longret | 0 (no row; `make long-retention`) | tt | 31 567 | 48.9 min | 10.0 to 6.1 | 0 |

Sum: about 610 CPU-minutes at these (loaded) rates, against the aim of 340 (60 minutes on six
slots) and 170 (30 minutes). On six slots the five pattern runs hold five slots for their
whole 51 minutes while the sixth takes the rest in turn, so CI would take about 100 minutes;
the hard limit is 120. The cell's design notes give snm 9.5 to 23 s a sample at the other
corners on a quieter machine, so snm's share is nearer 50; the ladder, loop and startup rows
are the generator's and move with its redesign. sa at ff_hot took 43 s a sample (next table).

What dominates: pattern (42%), sa (21%), snm (16%), standby's run at tt, 37 C (4%).

## Benches outside the table above

One-thread wall times of the benches that the table above leaves out, and of this generator's
benches on the design of e3c7988 (header 7 units, loads 2 units). All schematic, `signoff sim
signoff/sram16x16.toml BENCH --corner C -j N`, on the 8-core machine with the one-minute load
average given.

| bench | in CI | run | wall a run | load |
|---|---|---|---|---|
| retention | 5 (one a corner, row retention_rail) | e3c7988, five corners, -j 6 | 218 to 289 s (2.3 to 2.9 min at b6197a8) | 6 to 8 |
| ladder | 5 | e3c7988, five corners, -j 5 | 423 to 554 s | 6 to 8 |
| loop | 5 | e3c7988, five corners, -j 6 | 125 to 267 s (21 to 64 s at f0b36dc, -j 5) | 6 to 8 |
| startup | 5 | e3c7988, four corners, -j 5 | 22 to 24 s | 6 to 8 |
| snm | 150 | f0b36dc and e3c7988, old deck, 30 samples a corner | means 20 to 49 s a sample, 6 to 80 s | 6 to 8 |
| pattern | 5 | 4cf2795, tt, -j 1 beside five generator runs | 59.2 min, 28 610 timepoints | 7 to 8 |
| startup_ramp | 0 (no row) | fe22476, five corners | about 2.6 min a corner | 5 to 8 |
| retpath | 0 (no row) | 08ad568, five corners | 5.1 to 6.3 min a corner | 5 to 8 |
| seq_timing | 5 (row seq_input_timing) | the tree of 93018f4, five corners, -j 6 | 308 to 362 s (5.1 to 6.0 min) | 3.5 to 6 |
| seq_timing_margin | 5 (row seq_input_timing_margin) | as above | 351 to 407 s (5.9 to 6.8 min) | 3.5 to 6 |
| ladder | 5 + 12 (row ladder_lowest_crossings: tt, ss_cold, ff_hot at four crossings each) | b80d1ac's cell, 20 runs at -j 2 and 12 at -j 6 | about 40 s a run (12 runs in about 2 min at -j 6) | beside up to eight other runs |
| seq_standby_clk | 1 (row standby_clocked_seq, ff_hot) | 0953045, ff_hot, -j 1 | 581 s (9.7 min; 19 min with twice the clocked windows) | beside up to two other runs (not recorded) |
| column | 0 (no row; make crossings) | e6a7d76, one crossing | 53 s | 5 to 8 |
| longret | 0 (no row; make long-retention) | 5e2457d, five corners, two at once | 40.7 to 50.0 min a corner | 6 to 10 |
| longret | 0 | c8a3a05 (generator of e3c7988), tt and sf_hot at once beside other runs | 59.6 and 59.9 min; ss_cold (make long-retention, two at once, beside CI) 71 min | 4 to 10 |
| longret | 0 | ff_hot at 14ea0fc and fs_hot at bb6c0b3, each beside a whole CI run | 84.9 min (ff_hot), 79.4 min (fs_hot) | 7 to 8 |
| periph_access | 0 (no row; make crossings) | c100631, tt, two at once | 91.6 s | 4 |
| periph_standby | 0 (no row; make crossings) | c100631, tt, two at once | 15.3 s | 4 |

Where pattern's time goes (tt, 4cf2795, the data file's time column counted per microsecond):
of its 28 610 points, about 18 000 fall in the 64 accesses at 10 MHz (about 290 an access),
about 9 000 in the entry and wake clocks at 2 MHz (about 58 a clock edge, where only the
sequencer's counters and the clock tree switch), and 800 in the two 20 us sleeps (the 50 ns
bound). The entry and wake run at the datasheet's fastest clock (2 MHz) and the accesses are
the checkerboard and its inverse, so none of these can be dropped; the points an edge cost are
the step control's.

## Old and new settings on one bench

The old settings are those at 7d3abbf: trapezoidal integration with `chgtol=1e-16` in the macro
benches and sa (step bounds: pattern 50 ns, read 10 ns, sa 50 ps, standby 200 ns). The new, at
2870779: `method=gear` with `chgtol=1e-15`, the same step bounds, except standby (a 2 ms sleep
at a 1 us bound in place of 100 us at 200 ns; its old figure was the residue of ringing, the
design-failure notes, Retention). Old runs used a copy of the tree at 7d3abbf (`git archive`),
new runs this branch; both with the same kit and signoff.

| bench, corner | settings (run) | figures | timepoints | wall | load |
|---|---|---|---|---|---|
| read, ss_cold 0 C | old (7d3abbf) | all 4 reads' 64 bits right; t_access 9.581 ns, FEN 1.198, RDEN 2.599, RWL 3.731, SAE 7.493 ns | 3 793 | 5.9 min | 7.1 to 6.6 |
| read, ss_cold 0 C | new (2870779) | all 4 reads' 64 bits right; t_access 9.655 ns, FEN 1.205, RDEN 2.609, RWL 3.741, SAE 7.541 ns | 3 359 | 5.7 min | 2.7 to 6.3 |
| read, ss_cold 70 C | old (7d3abbf) | all bits right; t_access 6.490 ns, FEN 0.695, RDEN 1.652, RWL 2.306, SAE 5.119 ns | 3 600 | 5.4 min | 7.1 to 6.6 |
| read, ss_cold 70 C | new (2870779) | all bits right; t_access 6.524 ns, FEN 0.695, RDEN 1.656, RWL 2.310, SAE 5.159 ns | 3 210 | 4.8 min | 2.7 to 6.3 |
| sa, ss_cold, samples 1 to 30 | old (7d3abbf) | errors 0 in every sample; kickback 4.08 to 4.38 mV, margin 261.4 to 277.0 mV, swing 1073 to 1084 mV, CLK to SAE 8.11 to 10.80 ns, SAE to Q 2.94 to 3.33 ns | 2 016 a sample | 65 s a sample (32.6 min) | 9.4 to 7.9 |
| sa, ss_cold, samples 1 to 30 | new (2870779) | errors 0 in every sample (the same decisions: every one of the 2 x 2 x 16 right in both); kickback 4.12 to 4.38 mV, margin 260.8 to 279.1 mV, swing 1074 to 1083 mV, CLK to SAE 8.09 to 10.82 ns, SAE to Q 2.92 to 3.32 ns | 1 973 a sample | 51 s a sample (25.5 min) | 2.7 to 9.4 |
| sa, ff_hot, samples 1 to 20 | old (7d3abbf) | errors 0 in every sample; kickback 8.38 to 9.23 mV, margin 255.8 to 259.1 mV, swing 1210 to 1244 mV, CLK to SAE 1.97 to 2.12 ns, SAE to Q 0.62 to 0.68 ns | 2 268 a sample | 51 s a sample (16.9 min for 20) | 6.9 to 7.1 |
| sa, ff_hot, samples 1 to 30 | new (2870779) | errors 0 in every sample; kickback 7.00 to 9.17 mV, margin 255.5 to 259.0 mV, swing 1215 to 1251 mV, CLK to SAE 1.96 to 2.15 ns, SAE to Q 0.63 to 0.76 ns | 2 251 a sample | 43 s a sample (21.6 min) | 5.4 to 7.0 |
| pattern, tt | old (02d2edc, whose pattern deck is that of 7d3abbf; not rerun here) | errors 0, trim_moves 0, rail_err_steps 0.58, rail minimum 275 mV (the results table) | 33 215 (the design review, RV-6) | 49 min (idem, machine running eight jobs) | about 8 |
| pattern, tt | new (2870779) | errors 0, trim_moves 0, rail_err_steps 0.5821, rail minimum 276.2 mV against a floor of 240 mV | 28 532 | 51.3 min | 6.3 to 7.2 |
| pattern, ss_cold | old (02d2edc, as above; not rerun here) | errors 16 (row 5), trim_moves 1, rail_err_steps 0.39 (the results table) | not recorded | 42 to 51 min (five corners at once) | about 8 |
| pattern, ss_cold | new (2870779) | not ended when this table was committed (started at 06:54 UTC at load 6.5, still running 30 minutes later) | | | |

Read: the same bits in both, t_access 0.78% (0 C) and 0.53% (70 C) longer under the new
settings (within the 2% asked), in 11% fewer timepoints. Per sample, sa's figures moved by at
most 0.28 mV of kickback, 12.4 mV of margin (read at the time points of the 0.5 ns after SAE,
so it follows where the points fall), 0.5 mV of swing, 0.05 ns of CLK to SAE and 0.06 ns of
SAE to Q between the old and new settings; every decision was the same. At ff_hot (samples 1
to 20 in both) every decision was the same too, and margin, swing and the delays moved by at
most 0.55 mV, 7.5 mV and 0.06 ns; but the VREF kickback read 1.1 to 2.1 mV (up to 20%) lower
under gear in 16 of the 20 samples (7.0 to 9.2 mV against 8.4 to 9.2 mV). The kick is a dip of
some 0.1 ns read at 50 ps points, where gear's damping and trapezoidal's overshoot both bear;
which is nearer was not settled here (a 10 ps bound on a few samples under both would). No row
judges the kick, but it is a printed figure that the change of method moved. Gear with chgtol 1e-15 took 14% fewer timepoints than trapezoidal with 1e-16 in
pattern at tt and 2% fewer in sa at ss_cold; the wall times, on a machine loaded by others'
runs, did not fall with them (pattern 51.3 against 49 min), so the change is one of method
(currents that can be read), not of time.

## Proposals

None of these is made here: each moves the step control of a row's bench, and is made only
with its old and new runs at every corner of the row beside each other, as above.

1. **pattern with gear and the default chgtol.** 15 393 timepoints against 28 532 at tt with the
   same errors and rail figures ("signoff and ngspice on this machine: what is known" gives the
   15 393 and the figures); about 28 minutes a corner at these rates, some 115 CPU-minutes off
   CI. pattern reads no access time, only bit decisions and the rail, but the default chgtol
   is what let a sense amplifier resolve a 1 as 0 at ss, 0 C (the design-failure notes,
   Simulation), so it needs pattern at all five corners old and new with the same errors,
   trim_moves and rail figures, ss_cold first. Tried at ss_cold (a scratch copy of the tree at
   b1b37f2 with only pattern's chgtol removed, `signoff sim ... pattern --corner ss_cold
   --samples 0`, schematic): 15 045 timepoints, 26.1 min at load 6.8 to 5.1, but errors 48
   against 16: row 5 as before (RET at its setup), and 8 wrong bits in each read of rows 9 and
   11, in both halves. The default chgtol misreads at ss_cold under gear too, so proposal 1 is
   refused; rail_err_steps 0.386 and trim_moves 1 as before.
2. **pattern's sleeps and entry on their own step bound.** The 50 ns bound holds through the
   two 20 us sleeps, where gear could take microsecond steps as standby does; a second .tran
   bound cannot be set inside one run, so this means a `.options` change at the sleep's start
   by a control-section stop and resume (`stop when`, `alter`, `resume`). Expected: a few
   hundred timepoints fewer, small beside the 28 532 of the accesses; lower in rank than 1.
3. **sa: one operating point a sample.** Each sample runs two transients (VREF at VDD - 0.25
   and - 0.35 V), each with its own operating point of the whole bench. Stepping VREFS
   between the reads of one transient would halve the operating points (the two reads share
   one mismatch draw now as then). What the operating points cost was not measured here; to
   be timed on tt and ss_cold, samples 1 to 30, with the same decisions.
4. **Order.** signoff starts rows in the locked file's order, which already puts the longest
   runs (pattern) first and the 150 short sa runs last, where they fill the slots that the
   macro runs leave; nothing to gain there. The one-thread bound is the pattern run itself:
   CI cannot end before its longest run, so pattern must come under about 25 minutes for the
   30-minute aim whatever the slots.
5. **standby at tt, 37 C (26.6 min).** Its 2 ms sleep takes 2 000 of its 6 166 timepoints at
   the 1 us bound; the rest is the entry. The two windows agreed within 0.4%, so a 2 us bound
   in the sleep may hold the figure with 1 000 points fewer; to be shown old against new at tt,
   37 C and ff_hot.

1 being refused, pattern's time stands at about 51 minutes a corner; 3 and 5 take off what was
not measured; the 340 aim needs the machine's own rate too (every run here shared the
CPU with other designers' runs at loads of 6 to 10 on 8 cores, runs getting 72 to 100% of a
core).

## The CI run at 5e2457d

`.ci/run` on a fresh clone with an empty HOME, six signoff jobs (scripts/jobs.sh), 2026-12-26:
6550 s in all, the spec check 6163 s, the planted fault 372 s, `make test` 6 s. The five pattern
runs took about 47 minutes each side by side; from about 50 minutes in, three long-retention
runs of the whole macro (outside CI) and two generator runs shared the machine's other cores, so
the second half ran on a loaded machine. The verdict was SIGNOFF FAIL: hold_snm at sf_hot
(29.40 mV against 30 mV) was not on the pending list; every other row came out as listed.

## The hold-SNM bench's sweeps

benches/snm.sp runs an operating point and two `dc vin` sweeps of 2 mV steps (bitlines at 0 V,
then at VRET). Under the HSPICE compatibility that the sign-off runs set (`ngbehavior=hsa`),
ngspice 45 solves every point of a dc sweep as a fresh operating point from the junction
start, not from the point before: a two-element test circuit took about 2 iterations a point
without it and a whole operating point's 8 with it. From the junction start plain Newton does
not reach the retention generator's operating point, so most points of the old deck fell into
dynamic gmin stepping, about 200 iterations each. The deck of 93ab4b4 takes seven generator
levels (D1, D2, H, TAIL, G, BP, X) from its first operating point, makes them nodesets
(`alterparam`, `reset`) and then runs as before; ngspice holds a nodeset only in the first
iterations of each point, so each point is still the circuit's own solution.

`signoff sim signoff/sram16x16.toml snm --corner C --samples 30 -j 1`, from the schematic,
2026-12-26: old is the deck of f0b36dc, new the deck of 93ab4b4, the same 30 samples. Gmin
steppings and wall time are means over the 30 samples; iterations are `rusage totiter` on
copies of samples 1 to 5 (new: the sweeps after the reload, plus 35 to 274 for the first
operating point). One-minute load average 4.3 to 9 on the 8 cores during the runs.

| corner | deck | worst hold_snm (sample) | largest change of a sample's hold_snm | rail vret_mv: largest change | gmin steppings a sample | iterations a sample | wall a sample |
|---|---|---|---|---|---|---|---|
| tt | old | 51.47 mV (13) | | | 179 | 21 360 to 58 338 | 28.1 s |
| tt | new | 51.47 mV (13) | 0.02 mV | 0.03 mV | 0.3 (first op only) | 8 641 to 10 194 | 8.6 s |
| sf_hot | old | 33.53 mV (13) | | | 193 | 39 310 to 70 813 | 30.2 s |
| sf_hot | new | 33.53 mV (13) | 0.45 mV (sample 29) | 1.03 mV (sample 29) | 0.3 (first op only) | 12 022 to 13 498 | 11.0 s |
| fs_hot | old | 40.40 mV (24) | | | 178 | not counted | 31.1 s |
| fs_hot | new | 40.28 mV (24) | 0.77 mV (sample 10) | 0.95 mV (sample 29) | 0.4 (first op only) | not counted | 10.2 s |
| ss_cold | new | 41.10 mV (13) | not run old | | 0.9 (first op only) | | 11.3 s |
| ff_hot | new | 72.20 mV (13) | not run old | | 0.8 (first op, and one sweep point of sample 14) | | 8.0 s |

At sf_hot the rail's operating point depends on the solver's path by up to about 1 mV, and
hold_snm follows it: sample 29 reads 92.85 mV old and 93.30 mV new, its rail 377.29 mV and
378.32 mV; with reltol 1e-6 on copies of both run.sp the rail still read 377.29 and 378.33 mV
(bitlines at 0 V) and 378.57 and 377.53 mV (bitlines at VRET), so the spread is not the default
tolerance's. At fs_hot the new figures are 0.14 mV lower on average and up to 0.77 mV (sample
10, its first operating point the same to 1 uV): there the two decks' curves part by up to 7 mV
of output at single points of the steep region, the rail at each point not being saved; which
deck's points are nearer the settled rail was not resolved. At tt every sample agrees within
0.02 mV. Not run: the old deck at ss_cold and ff_hot; iterations at fs_hot, ss_cold and ff_hot.

At the new rates snm costs about 30 x (8.6 + 11.3 + 8.0 + 11.0 + 10.2) s, 25 CPU-minutes of
CI's, against the 95 of the table above. The floor under hs compatibility is a fresh operating
point at every point: with the generator replaced by a fixed source (a diagnostic copy, tt,
nominal) each point still took 24 iterations, against about 37 a point in the new deck's tt samples.

Not run: pattern with gear and the default chgtol on the current tree (a run at ss_cold on a
copy of c8a3a05 was started at 16:25 UTC and had not ended when this was written).

## A CI run lost to memory (458a20f)

`.ci/run` on a fresh clone of 458a20f was started at 13:35 UTC on 2026-12-26 and stopped 12
minutes later: a `make crossings` (two generator runs) started beside CI's six whole-macro runs
took the machine's last free memory, and the kernel's out-of-memory killer ended the pattern run
at tt (3.3 GB). A run killed so would have failed its rows; the run was stopped and CI started
again on a fresh clone of d79bf6f (which changed only text), with nothing else on the machine
until its whole-macro runs had ended. Six whole-macro runs hold about 20 GB of the 23 GB here:
nothing of more than a few hundred megabytes may run beside them.

## The CI run at d79bf6f

`.ci/run` on a fresh clone of d79bf6f with an empty HOME, six signoff jobs, 2026-12-26 13:47 to
16:15 UTC: 8820 s in all (147 minutes), the spec check 8270 s, the planted fault 535 s (caught),
`make test` 7 s (48 passed); verdict SIGNOFF OPEN, exit 0. The machine was not CI's alone: from
14:53 on, up to four whole-macro long-retention runs (outside CI) shared it, so the second half
(sa, retention, standby, the fault) ran on 9 to 10 busy processes on 8 cores; ngspice's user time
over the whole run was 671 minutes. The kernel's out-of-memory killer ended one of those
long-retention runs (tt) at about 15:17; no CI run was lost (every row came out, the planted
fault was caught). This run's 147 minutes are therefore not CI's own time; the run at 5e2457d
(6550 s, the same six jobs, a lighter load beside it) is the nearer figure, less what snm saves.

One-thread wall time a run in this CI (from each run's log; schematic):

| bench | runs | wall a run |
|---|---|---|
| pattern | 5 | 3222 to 3711 s (54 to 62 min) |
| read | 2 (+ 2 for the fault) | 519 s (0 C), 461 s (70 C) |
| snm | 150 | 5.6 to 14.0 s a sample, means 7.5 (tt) to 10.3 s (sf_hot) |
| wm | 60 | 9.1 to 16.6 s a sample |
| standby | 2 | 988 s (ff_hot); the tt, 37 C run about 25 min (ended after 16:00, on the loaded machine) |
| active | 1 | 938 s |
| ladder | 5 | 386 to 611 s |
| loop | 5 | 81 to 172 s |
| startup | 5 | 174 to 195 s |
| sa | 150 | 46.5 to 131 s a sample, means 71 (tt) to 96 s (sf_hot), on the loaded machine (51 s at ss_cold in the table above) |
| retention | 5 | 198 to 261 s |

snm took about 25 CPU-minutes here against about 95 before its sweeps started from the
generator's own operating point. pattern, at 54 to 62 minutes a corner, stays the bound under
CI's time.

## The array load and pattern's bypass

The CI run of 2cc326b did not finish within CI's 7200 s. At the loaded rates of the CI run at
d79bf6f the spec check needs about 680 CPU-minutes: on six slots, 114 minutes before the
planted fault. The changes below (the array as one tile, cca5905; bypass in pattern, 988e73e;
bypass in read and standby, d84c57c; sa's 100 ps bound with bypass, e1eed80), each shown old
against new; all runs `signoff sim signoff/sram16x16.toml BENCH --corner C -j N` from the
schematic on 2026-12-26,
on the 8-core machine with three to nine other ngspice runs of this project beside them
(one-minute load average 4 to 9).

**The array as one tile.** ladder, retention, loop, startup and startup_ramp load the
generator with the 256-cell array, every bit and row line at 0 V, VRET and VNW on the rail.
The 16 tiles then see the same nodes and, the checkerboard being even in both directions of a
tile, hold the same local pattern; with no mismatch drawn (none of these rows has samples) they
carry the same currents and charges at every step. One tile4x4 on the rail through a 0 V
source, with a current-controlled source drawing 15 times that current from the rail beside
it, is therefore the array exactly, in the operating point, the transient and the small-signal
analysis alike; the cells' initial conditions and nodesets are the one tile's. ngspice's
`m` on a subcircuit call does not serve: it passes `m` to the bitcell's call, which has no
parameters, and stops. Old is 2cc326b, new cca5905, tt:

| bench | old | new | figures, old / new |
|---|---|---|---|
| ladder | 521.4 s | 16.3 s | lowest 182.580 / 182.581 mV, step min 38.7055 / 38.7051 mV, step max 40.2816 / 40.2794 mV; the largest change of a code's rail 0.66 mV (code 15: 770.04 / 769.38 mV) |
| retention | 193.2 s | 12.5 s | rail_err_steps at the trimmed code 0.53172 / 0.53173, code 0 0.68891 / 0.68892; i_gen 8.0353 / 8.0353 nA; the array's current 13.109 / 13.070 pA |
| startup | 213.9 s | 15.6 s | t_settle 2.062 / 2.062 us, vret_min 273.32 / 273.32 mV, i_gen 9.1007 / 9.1008 nA |
| loop | 98.1 s | 5.0 s | pm_deg 53.5104 / 53.5109, ugf 11.177 / 11.177 kHz, every headroom the same to 0.01 mV |
| startup_ramp (no row) | 181.2 s | 18.3 s | every figure the same to five digits (t_settle 160 us, vret_end 161.31 mV, the tap 144.79 mV short of its code in both: the wait after power-up, signoff/pending settling-wait) |

The ladder's 0.66 mV at code 15 is the size of its step control's own spread (the two runs take
their points at different times); every other figure agrees to the fourth digit. The ladder,
first measured with bypass on as well (7.75 against 8.69 min, code 15 moved 0.7 mV), keeps it
off.

**Bypass in pattern.** `.options bypass=1` lets ngspice skip a device whose terminal voltages
and currents moved less than the convergence tolerances since its last evaluation; most of the
macro is still at any step. The old runs are 2cc326b at tt (this session) and the CI run at
d79bf6f for the other corners (the same decks and cells: the commits between changed text only);
the new runs are cispeed at 988e73e's pattern deck.

| corner | errors old / new | trim_moves | rail_err_steps old / new | vret_min_mv old / new | timepoints new | wall new |
|---|---|---|---|---|---|---|
| tt | 0 / 0 | 0 / 0 | 0.49796 / 0.51644 | 222.29 / 225.12 | 28 623 (28 597 old) | 44.6 min (old 64.1 min beside it) |
| ss_cold | 0 / 0 | 0 / 0 | 0.53 / 0.58372 | 231.4 / 231.32 | 28 574 | 51.0 min |
| ff_hot | 0 / 0 | 0 / 0 | 0.59 / 0.58615 | 281.5 / 283.58 | 27 149 | 42.3 min |
| sf_hot | 0 / 0 | 0 / 0 | 0.44 / 0.46598 | 325.5 / 326.87 | 28 056 | 44.7 min |
| fs_hot | 0 / 0 | 0 / 0 | 0.84 / 0.84585 | 318.6 / 319.74 | 25 927 | 45.4 min |

Every bit and trim move is the same. The rail's error reads up to 0.054 step (2.0 mV, ss_cold)
larger under bypass, the entry's lowest rail up to 2.8 mV higher (tt): bypass holds a device's
last evaluation while the rail drifts by less than the tolerance a step, so the slow settling
of a sleep is followed a little late. The rail's row (at most 1 step) reads the larger error;
the entry's lowest rail, already under its floor at tt, ss_cold and sf_hot (signoff/pending,
entry-undershoot), reads up to 2.8 mV less deep under bypass, so the undershoot figures of the
pending row stay those of the runs without it. On an earlier, trapezoidal tree bypass had
changed nothing (the design-failure notes, Flow); under gear it takes about 30% off.

**sa.** On copies of one sample's deck (tt, sample 1), four variants run side by side (user
CPU seconds): as it was 61.6 s; with bypass 59.7 s; the two VREF levels as four reads in one
transient (VREF moved between reads through a 0.1 S conductance switched on for 5 ns) 60.6 s,
with bypass 54.0 s. The two levels already shared one ngspice process (one parse of the kit,
about 12 s), so the merge saves only the second operating point (about 2 s): dropped. A 100 ps
step bound in place of 50 ps took 12% off alone and about 25% with bypass (three runs side by
side: 60.6, 53.7 and 46.3 s). Taken in e1eed80, after 30 samples at ss_cold and at ff_hot under
100 ps with bypass against the same samples of the CI run of 988e73e (50 ps, no bypass):

| corner | errors old / new | least margin old / new | largest change of one sample | kickback range old / new | tsae, tsa, trbl: largest change |
|---|---|---|---|---|---|
| ss_cold | 0 / 0 in every sample | 260.84 / 259.59 mV | margin 16.0 mV, kickback 0.54 mV, swing 0.77 mV | 4.12 to 4.38 / 3.80 to 4.38 mV | 0.11, 0.09, 0.12 ns |
| ff_hot | 0 / 0 in every sample | 255.51 / 255.05 mV | margin 2.4 mV, kickback 2.0 mV, swing 3.1 mV | 7.00 to 9.17 / 6.98 to 9.15 mV | 0.03, 0.07, 0.06 ns |

Every decision is the same; the figures read at time points (margin over the 0.5 ns after SAE,
the VREF kick, the delays read at the first point past their event) see five points in the
window instead of ten and move by the amounts above: at tt, sample 1, the kickback read 5.45
against 6.55 mV. The sa figures of the results table are those of the 50 ps runs (the CI run of
988e73e) and say so.

**read and standby with bypass (d84c57c).** read at ss_cold, 0 and 70 C, beside CI's tail: the
same bits; t_access 9.6367 against 9.6422 ns (0 C) and 6.5189 against 6.5284 ns (70 C), FEN
1.1926 and RDEN 2.5973 ns at 0 C; 7.7 and 7.0 min against 9.0 and 8.4 min in the CI run of
988e73e (different loads). standby at ff_hot: 14.0609 against 14.0597 nA (generator 12.2272
against 12.2265 nA), 14.7 against 14.0 min (no gain); at tt, 37 C: 8.7109 nA (generator 8.6128
nA) in 17.9 min, against the CI run of 988e73e's run without bypass (next section), which
started 10 minutes later on the same machine and took more than 30 minutes. Under the locked
order of the rows the stretch rows' run at tt, 37 C is the last long run of CI, alone on the
machine after the sense-amplifier samples; its time is the tail of CI's.

At these rates CI needs about 500 CPU-minutes: pattern 5 x 42 to 51 min, sa 150 x about 55 s,
standby 33, snm 25, read 10 and wm 12 minutes, the generator benches about 5 in all. CI's wall
time is set by the order: the five pattern runs (about 50 min), then the sense-amplifier
samples on six slots, then the stretch rows' standby at tt, 37 C alone, then the planted fault's
two read runs: about 50 + 25 + 18 + 7, some 100 minutes, over the 60-minute bound. The CI run
of 988e73e (before read, standby and sa changed) is timed in the next section.

## The CI run of 988e73e

`.ci/run` on a fresh clone of 988e73e with an empty HOME, six signoff jobs, 2026-12-26 21:11 to
23:21 UTC: 7801 s in all, the spec check 7141 s, the planted fault 646 s (caught), `make test`
8 s (48 passed); verdict SIGNOFF OPEN, exit 0. Not CI's own time either: from 22:27 to 22:56,
while CI ran its last sense-amplifier samples and its standby at tt, 37 C, up to four of the
runs of the previous section (standby and read with bypass) shared the machine. The commits
after it (d84c57c, e1eed80 and text) were not taken through a whole CI run in this session.

One-thread wall time a run in this CI (from each run's log; schematic):

| bench | runs | wall a run |
|---|---|---|
| pattern | 5 | 45.9 to 52.2 min (bypass) |
| read | 2 (+ 2 for the fault) | 9.0 min (0 C), 8.4 min (70 C) |
| snm | 150 | mean 10.3 s, 5.7 to 16.3 s |
| wm | 60 | mean 13.0 s, 9.7 to 16.4 s |
| standby | 2 | 14.0 min (ff_hot); 32.7 min (tt, 37 C: the last long run, from 22:37, with the runs above beside it) |
| active | 1 | 16.5 min |
| ladder | 5 | 18 to 24 s |
| loop | 5 | 6 to 24 s |
| startup | 5 | 12 to 18 s |
| retention | 5 | 12 to 18 s |
| sa | 150 | mean 74.1 s, 53.8 to 100.0 s (50 ps, no bypass) |

The order behind the 7141 s: the five pattern runs from the start to about 52 minutes, read,
snm and wm in the sixth slot beside them; then active, standby at ff_hot, the generator benches
and the 150 sense-amplifier samples, ending at about 86 minutes; then the stretch rows' standby
at tt, 37 C alone for 32.7 minutes; then the planted fault's two read runs. With d84c57c and
e1eed80 the samples take about a quarter less and the standby at tt, 37 C about 18 minutes
(17.9 in the run of the previous section), some 100 minutes in all.

## The CI run of 7277050 and the operating points

The CI run of 7277050 did not finish within CI's 7200 s. `.ci/run` on a fresh clone of
7277050 here (empty HOME, ../shared beside it, six signoff jobs), 2026-12-27 from 01:58:40
UTC, was stopped at 03:19 once its pattern runs and the first sense-amplifier samples had
run; beside it, for up to 15 minutes in all, ran two to six short ngspice runs of the next
section. Wall times of its runs (schematic, from each run's log):

| bench | runs | wall a run | figures |
|---|---|---|---|
| pattern | 5 | ff_hot 61.2, fs_hot 60.5, tt 65.4, sf_hot 65.4, ss_cold 68.1 min | the same as in the CI run of 988e73e, every digit (errors 0, rail_err_steps 0.516 to 0.846) |
| read | 2 | 9.5 min (0 C), 9.3 min (70 C) | t_access 9.63668, 6.51889 ns |
| snm | 150 | about 13 s a sample (ss_cold) | not read: the run was stopped |
| ladder, loop, startup | 5 each | 20 to 25 s, 6 to 27 s, 15 to 17 s | not read |

The same pattern decks took 45.9 to 52.2 minutes in the CI run of 988e73e: the machine ran
about a quarter slower, and the pattern runs alone then hold five slots for over an hour.
What follows them was measured on copies of the decks with ngspice's `rusage`:

- **Operating points under `.ic`.** standby, active and sa set the array's state with `.ic`
  on each cell's Q and QB (512 nodes in the macro benches, 64 in sa). In the transient's
  operating point ngspice then clears each such node's matrix row in every Newton step: the
  standby deck's operating point at tt, 37 C took 369 s for 345 steps with the same nodes as
  `.nodeset`, and 32.5 s for set-up and operating point together without them; the CI runs
  of standby and active spent 6 to 15 minutes before their first time point. Fix (23311b2):
  each cell's Q is tied to its level through a switch of 1 kOhm that opens at 1 ns (1e15 Ohm
  open, under 1 fA a cell); the operating point converges in under a minute and the cells
  hold their state (checked on six cells of the standby deck at 3 ns).
- **Subcircuit parameters.** The decoder's and the timing block's gates took their sizes as
  parameters (`w={wp}`); ngspice then expands each instance on its own, in a time that grows
  with the square of their number (400 such inverters: 28 s; the same without parameters:
  2.9 s). Fix (c8491a3): each gate size is its own subcircuit; the netlists are the same
  devices.
- **Step bounds.** read's 10 ns bound set 482 of the 1 567 points of its wake (2 MHz clock),
  active's 5 ns bound 3 933 of its 6 139 points. Both now bound at 50 ns, and read starts from
  the written array instead of writing it (14ea0fc). Standby's sleep at 5 us instead of 1 us
  was tried and refused (below).

Old against new, each `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, schematic,
2026-12-27 03:41 to 04:02 UTC with seven macro runs at once on the 8-core machine (so a wall
time here is slower than the same run in CI's six slots); old is the run above or the run
named:

| bench | old | new | figures old / new |
|---|---|---|---|
| read ss_cold 0 C | 3 383 points, 9.5 min | 2 364 points, 7.2 min | t_access 9.63668 / 9.6335 ns, t_sae 7.52336 / 7.5198 ns |
| read ss_cold 70 C | 3 210 points, 9.3 min | 2 234 points, 6.8 min | t_access 6.51889 / 6.5234 ns |
| read 0 C, planted fault (patched copy) | 10.8 min for both temperatures in the CI run of 988e73e | 7.6 min | t_access 26.68 ns: caught (at most 20) |
| active tt | 6 139 points, 16.5 min (CI run of 988e73e) | 2 664 points, 9.4 min | i_avg 0.1743 / 0.17441 uA, idle 10.384 nA |
| standby ff_hot (sleep at 5 us, not kept) | 14.0 min (CI run of 988e73e) | 4 115 points, 10.6 min | 14.0609 / 14.061 nA |
| standby tt, 37 C (sleep at 5 us, not kept) | 17.9 min | 20 min, refused | the periphery header's current alternated from point to point over the last window (swing 19 pA about a mean of 9.9 pA): not a measurement; the 1 us bound stays |
| sa tt sample 1 (.ic against switches, ngspice alone on the deck) | 73.4 s | 62.2 s | every figure the same to 0.1 ps and 0.0001 mV (tsa 1.10581 / 1.10572 ns) |
| periph_access tt (gate parameters against fixed sizes) | 152 s | 133 s | every figure the same to five digits |

Standby with the switches and its 1 us bound was first run by the whole CI run below.

## The CI run of bb6c0b3

`.ci/run` on a fresh clone of bb6c0b3 (empty HOME, ../shared beside it, six signoff jobs),
2026-12-27 04:02:17 to 05:58:23 UTC: 6966 s in all, the spec check 6568 s, the planted fault
382 s (caught: t_access 26.7 ns at ss_cold, 0 C), `make test` 48 passed; SIGNOFF OPEN, exit 0.
A long-retention run (`signoff sim ... longret`, one thread, ff_hot then fs_hot) shared the
machine from start to end, so this is slower than CI's own run of the same commit. The pattern
runs were the slowest yet here (62 to 72 minutes, the same decks as the day before at 46 to
52). Wall time a run (schematic, from each run's log):

| bench | runs | wall a run | start to end |
|---|---|---|---|
| pattern | 5 | ff_hot 64.6, fs_hot 62.3, sf_hot 68.6, tt 69.7, ss_cold 72.4 min | 04:02 to 05:15 |
| read | 2 | 6.6 min (0 C), 5.5 min (70 C) | 04:02 to 04:14 |
| snm | 150 | mean 11.6 s, 7.1 to 17.4 s | 04:14 to 04:44 |
| wm | 60 | mean 13.6 s, 10.3 to 17.2 s | 04:44 to 04:57 |
| standby | 2 | ff_hot 11.8 min; tt, 37 C 14.9 min (the last run, alone) | 04:57 to 05:52 |
| active | 1 | 8.9 min | 05:05 to 05:14 |
| ladder, loop, startup | 5 each | 0.4 to 0.5, 0.1 to 0.4, 0.2 to 0.3 min | 05:07 to 05:11 |
| sa | 150 | mean 60.6 s, 49.9 to 76.5 s | 05:10 to 05:38 |
| retention | 5 | 0.2 to 0.4 min | 05:37 to 05:38 |
| planted fault (read twice) | 2 | 6.4 min for both | 05:52 to 05:58 |

The order is the one of the CI run of 988e73e: the pattern runs hold five slots for over an
hour, the sixth runs read, snm, wm, standby at ff_hot and active beside them, the sense
amplifier's samples follow, then standby at tt, 37 C alone and the planted fault. A macro
run kept 3.11 GiB here, and seven at once (five pattern runs, standby and the long-retention
run) left 1.24 GiB free, so from 81c016d CI runs seven jobs: the seventh slot takes about 70
minutes of the work that now follows the pattern runs, which would bring this run to about
100 minutes. That count of seven has not been taken through a whole CI run here. Its first
eight minutes were (`signoff run signoff/sram16x16.toml -j 7` on a fresh clone of 3d9c069,
2026-12-27 06:06 to 06:15 UTC, stopped then): the five pattern runs and both reads at once,
the machine's memory in use 22.76 GB with 1.34 GB available, steady over the six minutes
that the reads took (398 s and 375 s, t_access 9.6335 and 6.52337 ns), then 7.36 GB
available once the reads had ended.

## Truncation-error tolerance

Where pattern's time goes, per time point. ngspice's `rusage all` on a copy of pattern's tt
deck from a fresh clone of 28336ef, cut at 3 us (`.tran` stop only), 2026-12-27: 24 633
circuit equations for 4 526 transistors, 654 accepted and 185 rejected time points, 3 821
Newton iterations, 68.0 s of transient analysis, of which loading the devices took 47.3 s,
factoring 10.3 s and solving 1.9 s. So the time is the device evaluations, about 12.4 ms an
iteration, and the number of iterations follows the number of time points: about 4.5 an
accepted point with the rejected ones. A quarter of the points are rejected, each by the
truncation-error test (raising the Newton limit `itl4` from 10 to 30 gave the same points to
the last one, below). In an access, the points stand where the sources and the circuit switch:
about 55 in the 3 ns after the data pins change (the bench drives each D to its inverse
outside its setup and hold window), 110 after CLK rises and 100 after it falls, at steps of 20
to 50 ps that the truncation error sets, and under ten in the rest of the 100 ns period.

Two facts met on the way, recorded and not used. The kit's 1.8 V transistor models select
`rbodymod = 1` (a body-resistance network of five 50-Ohm resistors and three inner nodes a
transistor); a copy of the kit's model file outside the repository with `rbodymod = 0` took the
same 3 us in 11 184 equations, 593 accepted points and 50.4 s, but the benches use the kit's
models as the kit gives them. And a macro run holds 3.10 GiB (3 254 988 kB of maximum resident size, `time -v`)
already after its operating point, before any time point: the macro's memory does not grow
with its run.

The settings tried, each on the same deck cut at 6.6 us (the reset, the wake and ten writes),
all `ngspice -b` runs on the 8-core machine beside two to seven other runs of this section:

| setting (on top of gear, chgtol 1e-15 C, bypass, 50 ns bound) | accepted | rejected | iterations | analysis |
|---|---|---|---|---|
| as committed (trtol 7) | 4 080 | 1 387 | 22 025 | 483 s |
| `itl4=30` | 4 080 | 1 387 | 22 025 | 393 s (load only) |
| `maxord=3` | 4 028 | 1 364 | 21 429 | 446 s |
| `trtol=14` | 3 004 | 835 | 16 177 | 346 s |
| `trtol=20` | 2 596 | 653 | 14 200 | 248 s |

`trtol` is the factor by which the step control takes the truncation error to be
overestimated (ngspice's default 7); the step grows with about its cube root. trtol 20 was
then run old against new on every row's bench that it would touch. Old is the CI run of
bb6c0b3 here (trtol 7, six jobs beside a long-retention run); new is `signoff sim
signoff/sram16x16.toml BENCH [--corner C] -j N` on a work tree of 28336ef with only the
`.options trtol=20` line added, 2026-12-27 08:34 to 09:22 UTC, with five pattern runs, two
sa runs, a read and a standby run on the machine at once (schematic):

| bench, corner | old (trtol 7) | new (trtol 20) |
|---|---|---|
| pattern tt | errors 0, trim_moves 0, rail_err_steps 0.5159, vret_min 225.06 mV; 28 656 points, 69.7 min | errors 0, trim_moves 0, 0.5165, 225.34 mV; 18 462 points, 35.8 min |
| pattern ss_cold | 0, 0, 0.5907, 231.24 mV; 28 644 points, 72.4 min | 0, 0, 0.5852, 232.22 mV; 17 974 points, 37.5 min |
| pattern ff_hot | 0, 0, 0.5874, 283.62 mV; 27 148 points, 64.6 min | 0, 0, 0.5857, 284.71 mV; 17 821 points, 34.3 min |
| pattern sf_hot | 0, 0, 0.4680, 326.93 mV; 28 037 points, 68.6 min | 0, 0, 0.4659, 326.67 mV; 18 171 points, 36.5 min |
| pattern fs_hot | 0, 0, 0.8465, 319.75 mV; 25 922 points, 62.3 min | 0, 0, 0.8476, 319.82 mV; 17 067 points, 33.2 min |
| read ss_cold 0 C | every bit right, t_access 9.6335 ns | every bit right, 9.7222 ns (+0.92%); 1 523 points, 3.4 min |
| read ss_cold 70 C | every bit right, 6.5234 ns | every bit right, 6.5643 ns (+0.63%); 1 490 points, 3.0 min |
| standby ff_hot | 14.063 nA (previous window 14.069), generator 12.231, array 0.6624, seq 0.8007 nA, VRET 320.93 mV; 5 711 points, 11.8 min | 14.056 nA (14.075), 12.223, 0.6639, 0.8007 nA, 320.92 mV; 4 595 points, 7.5 min |
| standby tt, 37 C | 8.7107 nA (previous window 8.7299), generator 8.6122 nA, VRET 283.51 mV; 6 000 points, 14.9 min | 8.7119 nA (8.7241), 8.6150 nA, 283.51 mV; 4 748 points, 10.9 min |
| sa ss_cold, samples 1 to 30 | errors 0 in every sample | errors 0 in every sample: the same decisions; margin 262.2 to 274.9 mV (one sample moved by up to 10.6 mV, read at time points), tsae up to 0.07 ns; 36.8 s a sample |
| sa ff_hot, samples 1 to 30 | errors 0 in every sample | sample 13: one wrong decision (a Q that never reached VDD/2, tsa 11.9 ns): refused |
| sa ff_hot, samples 1 to 30, trtol 14 | errors 0 in every sample | errors 0 in every sample; 41.2 s a sample; not taken (below) |

pattern, read and standby keep every decision and every figure within what a change of step
moves (the rail's error within 0.006 step, its least value within 1.1 mV, read 0.9% longer,
standby within 0.05%), in 20 to 37% fewer points; pattern and standby set trtol 20
(scripts/gen_benches.py, control). read went back to the default after the CI run of c7b4357
(next section): under the planted fault its run at 70 C read a word wrong and so gave no value,
which signoff's fault check counts as a fault not caught. The
sense-amplifier bench did not keep its decisions: at ff_hot one StrongARM stayed near its
balance point under the looser bound (the design-failure notes, Simulation); at trtol 14, 30%
under the setting that failed, it decided right in all 30 samples at ff_hot (no other corner
run), so sa keeps ngspice's default. pattern's own reads passed at trtol 20 at every corner; its 512 decisions a
corner are not a mismatch run.

Standby's sleep at a 2 us bound in place of 1 us, on top of trtol 20 (`signoff sim
signoff/sram16x16.toml standby -j 3` on a copy of the tree with only the `.tran` bound changed,
2026-12-27 09:22 to 09:35 UTC, two runs at once): ff_hot 14.060 nA in 3 597 points and 6.0 min
against 14.056 nA, 4 595 points and 7.5 min at 1 us; tt, 37 C 8.7058 nA in 3 928 points and
12.5 min against 8.7119 nA, 4 748 points and 10.9 min, but its small parts moved by 15 to 27%
(header 0.0138 against 0.0175 nA, sense amplifiers 0.0080 against 0.0109 nA) and VRET by
1.5 mV (285.04 against 283.51 mV). Longer in wall time where the tail of CI waits for it, and
not the same figures: the 1 us bound stays.

## The CI run of c7b4357

`.ci/run` on a fresh clone of c7b4357 (pattern, read and standby at trtol 20; empty HOME,
../shared beside it, seven signoff jobs), 2026-12-27 09:36 to 10:43 UTC, nothing else run on the
machine: 4040 s in all, the spec check 3821 s (15 of 22 items, the rest pending), `make test`
48 passed; but the fault check failed (203 s): under the planted fault read at ss_cold, 70 C read
a word wrong (Q0 stayed 0 through a read of 1s though RBL0 stood at 1.153 V against VREF 0.852 V
when SAE rose), so that run printed no access time, and signoff counts a run without a value as
a fault not caught (at 0 C it read 27.2 ns against the 20 ns limit). SIGNOFF FAIL, exit 1. read
went back to ngspice's default trtol (the design-failure notes, Simulation). Wall time a run
(schematic, from each run's log):

| bench | runs | wall a run |
|---|---|---|
| pattern | 5 | ff_hot 35.0, fs_hot 33.9, sf_hot 35.9, tt 35.9, ss_cold 38.2 min |
| read | 2 (+2 under the fault) | 3.6 min (0 C), 3.1 min (70 C); under the fault 3.3 and 3.2 min |
| snm | 150 | means 8.5 (tt) to 11.6 s (sf_hot), 5.8 to 15.2 s |
| wm | 60 | means 12.3 and 12.1 s, 9.2 to 15.9 s |
| standby | 2 | ff_hot 8.0 min; tt, 37 C 11.0 min (the last run of the spec check, alone) |
| active | 1 | 7.7 min |
| ladder, loop, startup, retention | 5 each | 0.4 to 0.5, 0.1 to 0.5, 0.3 to 0.4, 0.3 to 0.4 min |
| sa | 150 | means 48.5 (sf_hot) to 52.6 s (ff_hot), 41.9 to 62.1 s |

The five pattern runs ended at about 38 minutes, the sense amplifier's samples at about 56, and
standby at tt, 37 C, which the locked order puts last, ran alone for its 11 minutes: the spec
check's 64 minutes are the pattern runs, then a quarter of CI's work in sa, then that tail.

## The CI run of d92774b

`.ci/run` on a fresh clone of d92774b (pattern and standby at trtol 20, read at the default;
empty HOME, ../shared beside it, seven signoff jobs), 2026-12-27 10:48 to 11:57 UTC, nothing
else run on the machine: 4111 s in all (68.5 min), the spec check 3750 s (15 of 22 items, the
rest pending), the planted fault caught in 346 s (t_access 26.68 ns at 0 C, 19.36 ns at
70 C), `make test` 48 passed; SIGNOFF OPEN, exit 0. Every figure but pattern's and standby's
is the same to its last digit as in the CI run of bb6c0b3 (values.csv of both compared).
Wall time a run (schematic, from each run's log):

| bench | runs | wall a run |
|---|---|---|
| pattern | 5 | fs_hot 31.4, ff_hot 33.4, tt 35.7, sf_hot 36.1, ss_cold 36.6 min |
| read | 2 (+2 under the fault) | 5.9 min (0 C), 5.1 min (70 C); under the fault 5.7 and 5.2 min |
| snm | 150 | means 7.5 (ff_hot) to 9.7 s (ss_cold), 5.6 to 13.2 s |
| wm | 60 | means 12.9 and 12.6 s, 9.9 to 16.4 s |
| standby | 2 | ff_hot 7.0 min; tt, 37 C 11.8 min (the last run of the spec check, alone) |
| active | 1 | 6.3 min |
| ladder | 5 | 19 to 27 s |
| loop | 5 | 4 to 21 s |
| startup | 5 | 14 to 18 s |
| retention | 5 | 16 to 22 s |
| sa | 150 | means 45.4 (ss_cold) to 50.1 s (ff_hot), 37.8 to 56.5 s |

Against 60 minutes: the pattern runs end at about 37 minutes; the sense amplifier's 150
samples (about 120 CPU-minutes) follow the rows before theirs in the locked order and end at
about 50; standby at tt, 37 C, the stretch rows' run and the last in that order, runs alone
for 12 minutes; then the planted fault's two reads, 6 minutes. CI's 68.5 minutes here stay
over the 60 asked (signoff/pending, ci-time).

## The clock-gated sequencer: standby's clocked windows and retpath

standby at ff_hot on the clock-gated sequencer, `signoff sim` of benches/standby.sp alone (a
copy of the configuration with the bench under another name, so that one run is made), one
thread, beside five other designers' whole-macro runs (load average 6 to 7):

| deck | clocked part | timepoints | wall, CPU |
|---|---|---|---|
| 05c31fc (clock stopped only) | none | not read (no data kept) | 552.0 s, 547.6 s |
| 5b9ef30 (2 us lead, two windows of 50 periods at 10 MHz) | 12.1 us | 10 511, of which 5 680 clocked | 1176.7 s, 1172.0 s |
| d17c534 (2 us lead, two windows of 20 periods) | 6.1 us | 7 691, of which 2 860 clocked | 840.9 s, 838.1 s |

The clocked windows of d17c534 add about 290 CPU-seconds (4.8 minutes) to the ff_hot run, about
47 timepoints a 100 ns period (the truncation error after each edge). The 50-period windows
gave the same figures within 0.05% (76.32 against 76.35 nA) and showed the clocked record
settled within 3 us of the clock's start (means over blocks of ten periods: 82.07, 77.04,
76.54, then 76.27 to 76.40 nA). The stretch rows' standby at tt, 37 C, the last run of CI and
alone there, gains the same clocked windows; it was not run here (started, then stopped so as
not to crowd the machine's memory: five other macro runs held 16.5 GB). By the ff_hot ratio
(838 against 548 s) its 11.8 minutes in the CI run of d92774b would grow to about 18.

retpath (no row; `make crossings` only) now also runs the wake, four transients of 21.95 us,
and integrates with gear: 1443 s (tt), 1618 s (ss_cold), 1391 s (ff_hot), 1496 s (sf_hot), 1546 s
(fs_hot) of wall time on one thread with one other run of the bench beside it, against 5 to 6.5 minutes
at 08ad568.

## The settling benches and the entry through the sequencer

New rows' benches and the benches whose entry changed, one thread, `signoff sim
signoff/sram16x16.toml BENCH --corner C` on the shared machine (load average 4 to 7 of 8 cores;
five whole-macro runs of long retention and power-up beside most of them), CPU seconds a corner:

| bench (rows) | drive | CPU s a corner | runs |
|---|---|---|---|
| settle_trim (settle_trim_time, _over, _rail) | sequencer, generator, array load; two TRIM loads, entry at the next edge, 0.3 ms sleep | 141 (tt); 162 to 302 with a 1 ms sleep | 08edd28 and its successor (tt, 0.3 ms); 08edd28 (every corner, 1 ms) |
| settle_ramp (settle_ramp_time, _rail) | generator and array load through kit buffers; two power-ups from 0 V (10 us, 10 ms), 2 ms sleep each | 50 to 60 | 08edd28, every corner |
| entry_stop (entry_stopped_clock) | sequencer, generator, array load; the clock stopped 200 us in entry | 90 to 133 | cba9dfa, every corner |
| retention (retention_rail) | sequencer (46a4980), three codes, 20 ns bound through each entry | 289 to 364 (21 to 24 before) | 46a4980, every corner |
| ladder, startup, startup_ramp | one source edge for BYP_N, RETEN and BOOST | as before: ladder 35 to 40, startup 21 to 31 | at tt and ss_cold after the change |

Through the sequencer the ladder took 1 199 s (tt) and 1 268 s (ss_cold) a corner, startup 172
to 196 s and startup_ramp 159 to 212 s: about 100 CPU-minutes more over five corners, so those
three enter from one source edge instead (signoff/pending: generator-bench-time). The sequencer
from 0 V in settle_ramp cost 0.19 s of CPU a time point (970 points in the first 22 us at tt), so
settle_ramp drives the generator from kit buffers; the whole macro's power-up with the
sequencer is `make power-up`, outside CI. Added to CI over five corners: settle_trim about 12,
settle_ramp about 5, entry_stop about 9 and retention about 25 CPU-minutes, with standby's
clocked windows (above) about 5 at ff_hot: about 55 CPU-minutes.

The whole macro outside CI, one thread each, five or six whole-macro runs at once beside the
block benches (db4e281): powerup_fast at tt 56.0 min (3 359 s wall, 3 033 s CPU), powerup_slow
at ss_cold 65.6 min (3 936 s wall, 3 630 s CPU); longret as in the results.

## standby and standby_clk

In the CI run started at e2dbed3 the stretch rows' standby at tt, 37 C, with the clocked
windows, was refused by its measurement: in the clocked windows the array's current (a mean of
28 pA, under the solver's current resolution) alternated from point to point (turns at 77% of
its points, a swing of 0.55 nA), while its clock-stopped figures were settled (8.73 nA, the
generator 8.64 nA). The clocked windows are needed only at standby_clocked's corner, so they
moved to a bench of their own, standby_clk (the same deck with the clocked end), run at ff_hot
for that row; standby keeps the stopped windows alone at ff_hot and at tt, 37 C. CI then runs
standby twice at ff_hot (once stopped, once with the clocked end) and once at tt, 37 C without
the clocked end: about the same CPU time as the clocked windows in both runs.

Runs after the split (d211b91), one thread, beside the end of the CI run started at e2dbed3:
standby_clk at ff_hot 801.9 s wall (760.0 s CPU); standby at tt, 37 C (stopped windows alone)
951.6 s wall (908.5 s CPU).

## The CI run started at e2dbed3

`.ci/run` on a fresh clone, empty HOME, seven jobs, 2026-12-27 20:36 to 22:00 UTC: 84.3 min in
all; the spec check 4501 s (75.0 min), the planted fault 515 s, `make test` 59 passed; SIGNOFF
FAIL (retention_rail at ss_cold, signoff/pending). Over the 60 minutes allowed (signoff/pending
ci-time) and about 16 minutes more than the CI run of d92774b, with the new rows' benches
(settle_trim, settle_ramp, entry_stop, retention through the sequencer) and standby's clocked
windows added.
