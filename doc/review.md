# Review table of sram16x16

One row for each finding of the design review of the plan (round 1: ordinary operation OP,
limits and mode changes LM, budgets BG), for the cases of the second review, for the review of
the landed circuit (RV) and for the review of the generator's current-mode architecture (GR,
in "Design review: cases held against the plan"). Each names the
test or run that answers it and what that run gave. "Run" names the bench and corner of a
`signoff sim` or `signoff run` of signoff/sram16x16.toml; figures are from the schematic unless
a row says otherwise.

| key | finding | answered by | result | run |
|---|---|---|---|---|
| OP-1 | Retention entry drives the rail to about 0 V | retgen: pull-down capped by a bias mirror, boosted bias for the counted entry (BOOST, 24 clocks at 2 MHz at most), current-mode output stage (generator's design notes, attempt 3); startup and pattern print the rail's minimum after the bypass opens beside code less one step (vret_min_mv, floor_mv) | pattern: rail minimum after the bypass opens 275 mV (tt), 328 (ff_hot), 389 (sf_hot), 348 (fs_hot) at 02d2edc against floors of 240, 260, 330, 293 mV; 270.5 mV at ss_cold against 256.7 mV at 08ad568; retention (current-mode generator): rail's least after the boost within 0.82 step of its code at every corner, trim code and codes 0 and 15; startup settles in 1.36 to 3.45 us at every corner | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` (02d2edc; ss_cold at 08ad568); `retention --corner C` at b6197a8; `startup --corner C` at fe22476 |
| OP-2 | A write stores the next word | D latched in each column at CLK rising (wrdrv); pattern turns A and D to their complements 3 ns after CLK rises (the datasheet's hold) and reads every row back | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot at 02d2edc; at ss_cold 16 there (row 5: RET at its 3 ns setup did not stop the write at the entry edge), 0 at 08ad568 once RET reached each thing it stops through one kit gate (RV-5), and 0 at tt again at 08ad568 | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| OP-3 | The OTA cannot hold its output where a common-gate stage needs it | split output from the start: the pull-down a mirror of the OTA's output diode, the header's gate driven in current mode (no level shift); ladder prints the tail and output headroom at codes 0 and 15 | input stage headroom printed by loop at each case's operating point: at code 15 boosted the tail leaves saturation at tt, ss_cold and sf_hot (-40, -94, -73 mV), the rail still holds; at code 0, fs_hot the pair sits 33 to 46 mV from its loads (GR-4; signoff/pending: input-range-code15-boosted); at e3c7988 (loads at 2 units) code 15 boosted -43, -95, -74 mV at tt, ss_cold, sf_hot, and at code 0, fs_hot the pair's room -51 mV (from -67) | `signoff sim signoff/sram16x16.toml loop --corner C` at b6197a8 and e3c7988 |
| OP-4 | The tap is a gigaohm node that entry kicks | OTA pair biased in every mode; 1.25 pF hold capacitor on the selector output; pattern's rail_err_steps against (trim_code + 4) VDD / 30 computed from the measured supply over the last 10 us of each sleep | rail_err_steps 0.58 (tt), 0.73 (ff_hot), 0.77 (sf_hot), 0.75 (fs_hot), 0.39 (ss_cold; CI run of 449cf0f and again at 02d2edc) against at most 1: met | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| OP-5 | Hold SNM judged at an ideal tap | snm feeds the cell from the generator at code trim_code - 1, bitlines at 0 V and at VRET, the worse taken; the generator's header at 7 units and the OTA's loads at 2 units (f0b36dc, e3c7988) after the miss at sf_hot | hold_snm worst of 30 samples a corner at e3c7988: tt 51.41, ss_cold 41.07, ff_hot 72.16, sf_hot 33.59, fs_hot 40.11 mV: met (29.40 mV at sf_hot in the CI run at 5e2457d, the tap of sample 13 24.5 mV low by the ladder's mismatch; the generator's design notes, "The hold SNM repair") | `signoff sim signoff/sram16x16.toml snm` at e3c7988 (old sweep deck; the new deck of 93ab4b4 gave the same worst figures at tt and sf_hot and within 0.12 mV at fs_hot on f0b36dc); CI run at 5e2457d |
| LM-1 | No single OTA bias meets both the entry and the standby budget | entry is the sequencer's counted phase with BOOST; quiescent bias in retention; loop prints the phase margin quiescent and boosted at codes 0 and 15 | phase margin, worst of codes 0 and 15, quiescent and boosted, at e3c7988: 53.5 deg (tt), 56.1 (ss_cold), 53.7 (ff_hot), 53.1 (sf_hot), 70.4 (fs_hot): met (62.8 to 82.0 at b6197a8, before the loads doubled) | `signoff sim signoff/sram16x16.toml loop --corner C` at e3c7988 |
| LM-2 | The write window is not nested inside a stable address | address latched in the decoder before CLK rises; enables raised by CLK through the timing block; pattern writes rows 0 to 15 in turn (7 to 8) and reads 15 then 0 to 14 (15 to 0), with A and D at their setup and hold limits | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot at 02d2edc; at ss_cold 16 there (row 5: RET at its 3 ns setup did not stop the write at the entry edge), 0 at 08ad568 once RET reached each thing it stops through one kit gate (RV-5), and 0 at tt again at 08ad568 | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| LM-3 | Sixteen StrongARMs kick one VREF net | 3 pF of VREF decoupling in pgate; the datasheet's largest source impedance 20 kOhm (a kit resistor in every bench); sa fires all 16 on one VREF through it, at VDD - 0.25 V and VDD - 0.35 V, with a solid word on one footer and the far cell | sa: errors 0 in all 150 samples (30 a corner); least margin 255.5 mV (ff_hot), VREF kick 4.1 to 4.4 mV at ss_cold and 8.4 to 9.2 mV at ff_hot over the samples | `signoff sim signoff/sram16x16.toml sa -j 2` at 02d2edc |
| LM-4 | Upper codes lie outside the OTA's input range, and .op hides it | ladder measures VRET at all 16 codes after a transient entry; loop prints the unity-gain frequency beside the phase margin at code 15 | ladder: each code judged 200 us after its own boosted entry, steps 31.3 to 42.3 mV at every corner (met); loop prints the unity-gain frequency beside each margin | `signoff sim signoff/sram16x16.toml ladder --corner C` at e42cbca; `loop --corner C` at b6197a8 |
| LM-5 | Trim steps and power-up leave the tap unsettled | trim register loaded only at an edge with RDY = 1 and RET = 0, reset to 15; pattern swings TRIM3 from before the first entry edge to the end of that sleep and prints trim_moves; benches enter retention through the sequencer in a transient | trim_moves 0 at tt, ff_hot, sf_hot and fs_hot, 1 at ss_cold (the register loaded at the entry edge: RET at its setup came too late there; pattern pending); no settling wait is needed since the tap's hold became a capacitive divider (RV-7: settle_trim and settle_ramp at every corner) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| BG-1 | The generator's share against its entry | split drive as the baseline, BOOST for entry only; standby prints the generator's current; startup prints settling from a reference started from zero current | generator current from settled gear records: 11.9 nA at ff_hot (share 15 nA), 8.40 nA at tt, 37 C (stretch 5 nA missed), 20.2 nA at fs_hot (GR-6); start-up 3.45 us at ss_cold | `signoff sim signoff/sram16x16.toml retention --corner C` at b6197a8; `startup --corner ss_cold` at fe22476 |
| BG-2 | A pMOS-input OTA cannot follow the upper taps | lvt pair with each ladder device in its own well; the 16-code ladder at every corner | lowest code 152.4 to 187.1 mV; steps 31.3 to 42.3 mV at all 16 codes at every corner (met); code 15 boosted still leaves the tail's headroom negative at three corners (GR-4) | `signoff sim signoff/sram16x16.toml ladder --corner C` at e42cbca |
| BG-3 | The kit's flip-flop eats the read-access budget | no kit cell between CLK and a row line: address latches in the decoder, a self-timed timing block, the sequencer only qualifies (RDQ, WRQ) ahead of the edge; read prints each stage | read at ss_cold: t_access 9.58 ns at 0 C (CLK to FEN 1.20, RDEN 2.60, RWL 3.73, SAE 7.49 ns) and 6.49 ns at 70 C, against at most 20 ns: met | `signoff sim signoff/sram16x16.toml read --corner ss_cold` |
| BG-4 | The standby allocation is full at hd-like sizes | periphery on VDDP behind an hvt header, off in retention, with clamps on row lines and Q; standby prints each part's current (array on VRET, VDDP header, seq, retgen) | standby at ff_hot, 70 C: 9.47 nA settled (array 0.67, generator 7.58 with the earlier generator, sequencer 0.84, header 0.28, decoder 0.054, sense amplifiers 0.030 nA) against 150 nA: met; tt, 37 C 5.25 nA | `signoff sim signoff/sram16x16.toml standby --corner ff_hot` and `--corner tt --at temp=37` at 2870779 (gear, 2 ms sleep) |
| BG-5 | CI's time budget did not count the runs | each bench's wall time recorded below and in the results; six jobs at once by memory; the CI runs of 449cf0f and 2cc326b did not finish within CI's 7200 s, so the benches' step bounds, loads and start states were cut (design-failure notes, Flow), and at 988e73e the generator benches load the rail with one tile and 15 times its current (the array exactly) and pattern runs with bypass; read, standby (d84c57c) and sa (e1eed80, with a 100 ps bound) after it; at bb6c0b3 every gate with fixed sizes, the array's starting state through switches instead of .ic (an .ic operating point had cost standby and active 6 to 15 minutes), read and active at a 50 ns bound; seven jobs from 81c016d; pattern and standby at trtol 20 from 222ff13 (read back at the default in d92774b) | one-thread wall times in "CI time of sram16x16": pattern 42 to 51 min a corner (64 min without bypass at tt), sa about 60 to 70 s a sample at 50 ps (about 25% less at 100 ps with bypass), snm 8 to 11 s a sample, standby 14 and 17.9 min (over 30 without bypass at tt, 37 C), read 7 to 8 min, ladder 16 s, retention 12.5 s, startup 15.6 s, loop 5 s at tt; about 500 CPU-minutes, some 100 minutes of wall time, over the 60 minute bound (signoff/pending: ci-time); the CI run of bb6c0b3: 6966 s with a long-retention run beside it, pattern 62 to 72 min a corner on a slower day, read 6.6 and 5.5 min, standby 11.8 and 14.9 min, active 8.9 min, sa 60.6 s a sample, snm 11.6 s, wm 13.6 s; the CI run of d92774b: 4111 s (68.5 min) here, pattern 31.4 to 36.6 min a corner, read 5.9 and 5.1 min, standby 7.0 and 11.8 min, active 6.3 min, sa 47.6 s a sample, snm 7.5 to 9.7 s, wm 12.8 s; still over 60 minutes (signoff/pending: ci-time) | the runs named in "CI time of sram16x16", The array load and pattern's bypass, The CI run of 7277050 and the operating points, The CI run of bb6c0b3, Truncation-error tolerance, The CI run of c7b4357, The CI run of d92774b |
| review 2, case 1 | BOOST counted in clocks with no maximum clock frequency | the datasheet bounds the clock through entry and wake at 2 MHz; N_ENTER = 24 clocks, at least 12 us; pattern enters at 2 MHz | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot at 02d2edc; at ss_cold 16 there (row 5: RET at its 3 ns setup did not stop the write at the entry edge), 0 at 08ad568 once RET reached each thing it stops through one kit gate (RV-5), and 0 at tt again at 08ad568 | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| review 2, case 2 | RET = 1 and EN = 1 at one edge start an access and an entry together | RDQ and WRQ gated by !RET (RET wins, also over a trim load); pattern presents a write of the inverted word with RET at its first entry edge and reads the row back unchanged | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot at 02d2edc; at ss_cold 16 there (row 5: RET at its 3 ns setup did not stop the write at the entry edge), 0 at 08ad568 once RET reached each thing it stops through one kit gate (RV-5), and 0 at tt again at 08ad568 | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| review 2, case 3 | After a reset the tap can sit at the reset code | trim register resets to 15; the tap follows the first TRIM load by the hold's division (as RV-7), so no wait stands between the first TRIM load and a retention | settle_ramp at every corner: within 0.25 step of the loaded code 0.1 to 0.2 us after the first load, the rail within 0.61 step in the retention that follows | `signoff sim signoff/sram16x16.toml settle_ramp --corner C` at 08edd28 |
| review 2, case 4 | Reset in retention skips the wake order | reset enters the clamped wake and counts it; SLEEP clears timing's latches; pattern ends its second sleep with a reset and reads the retained inverse | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot at 02d2edc; at ss_cold 16 there (row 5: RET at its 3 ns setup did not stop the write at the entry edge), 0 at 08ad568 once RET reached each thing it stops through one kit gate (RV-5), and 0 at tt again at 08ad568 | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); at ss_cold and tt at 08ad568 |
| review 2, case 5 | Hold SNM and the sleeping bitlines | snm with bitlines at 0 V and at VRET, the worse taken | as OP-5 | as OP-5 |
| RV-1 | The standby row is met by integration ringing, not by a measurement | the macro benches integrate with `method=gear` (chgtol 1e-15); standby retains 2 ms with a 1 us step bound and takes its figure from the last of two successive 200 us windows, which must agree within 5%, every part positive; active's idle likewise; scripts/measure.py refuses a record that turns at more than half its points by more than its mean; the start-up and retention benches print their generator current from gear records in two windows | standby at ff_hot 9.478 then 9.465 nA, every part positive (array 0.67, generator 7.58, sequencer 0.84, header 0.28 nA), no window turning at more than 9% of its points; tt, 37 C 5.263 then 5.241 nA; active idle 9.868 then 9.863 nA; tests: the trapezoidal record (tests/cases) is refused, the settled gear record gives its known parts | `signoff sim signoff/sram16x16.toml standby --corner ff_hot` and `--corner tt --at temp=37`, `active` at 2870779; tests/test_measure.py |
| RV-2 | The rail leaves its window in a real sleep | generator redesigned: class-A current-mode output stage, header and pull-down unit mirrors of the pair's branches, no integrating node (the generator's design notes, attempt 4; reviewed before it was built out: "Design review: cases held against the plan", section on the current-mode architecture); benches/retention.sp retains 2 ms after the sequencer's boosted entry and prints the rail's extremes; project row retention_rail in CI at every corner; `make long-retention` for the whole macro | retention_rail worst of trim code, codes 0 and 15 (2 ms after the boost): tt 0.53/0.69/0.27, ss_cold 0.66/0.79/0.04, ff_hot 0.54/0.63/0.26, sf_hot 0.18/0.62/0.54, fs_hot 0.52/0.92/0.29 steps; whole macro through 2 ms on the generator of e3c7988: every bit right at every corner; rail 232.8 to 315.6 mV at ss_cold, 222.6 to 309.7 at tt, 325.9 to 389.7 at sf_hot (each under its floor only in the first entry's undershoot, signoff/pending: entry-undershoot), 283.4 to 341.2 at ff_hot, 319.1 to 371.1 mV at fs_hot (over its ceiling of 366.7 mV only from 19.41 to 21.07 us, at the first boost's release; 342.1 to 360.3 mV from 10 us after it; signoff/pending: long-retention-corners); under mismatch up to 1.35 steps (GR-1, pending) | retention_rail in the CI run of bb6c0b3; `make long-retention` and `signoff sim ... longret --corner C` at c8a3a05 (ss_cold, tt, sf_hot), 14ea0fc (ff_hot) and bb6c0b3 (fs_hot), whose data file was read for where the rail peaks |
| RV-3 | Half the trim codes do not regulate 20 us after the boost | the same redesign; ladder judges each code 200 us after its own boosted entry and prints when it settled and its drift over the last 100 us; loop and ladder print the input stage's headroom at codes 0 and 15, quiescent and boosted | ladder step 31.3 to 42.3 mV at every corner, settled by 17 to 81 us, drift at most 2.4 mV; phase margin 62.8 to 82.0 deg (worst of four cases a corner); at code 15 boosted the tail leaves saturation at tt, ss_cold and sf_hot (-40, -94, -73 mV) though the rail holds (signoff/pending: input-range-code15-boosted) | `signoff sim signoff/sram16x16.toml ladder --corner C` at e42cbca; `loop --corner C` at b6197a8 |
| RV-4 | The reference does not start at every corner | start-up device SK on the ladder's tap T28 with a stacked sense of G (NK1, NK2); startup from rest and startup_ramp from a VDD ramp at every corner | settling 2.05 (tt), 3.45 (ss_cold), 1.36 (ff_hot), 2.67 (sf_hot), 2.65 us (fs_hot); from the ramp the reference starts at all five (G3 at entry equals its end value); at the crossing sf, 1.1 V, 0 C it did not start from zero current, nor at sf_hot after a 10 ms supply ramp (off for 20 ms, the rail at 117 mV in the first retention: settle_ramp's slow case at 9ebd9ee); a boosted start-up (XSKB, 08edd28) starts it at the first entry: settle_ramp's slow case within 0.61 step at sf_hot, startup at the crossing G3 2.8 mV at entry and 265.0 mV after, settled in 3.14 us (signoff/pending: crossings-generator for the crossings not rerun) | `signoff sim signoff/sram16x16.toml startup startup_ramp --corner C` at fe22476; `settle_ramp --corner C` at 08edd28; startup at the crossing sf_1v1_0c (build/crossings/crossings.toml) at 08edd28 |
| RV-5 | RET loses to an access at its setup at ss_cold | RET through one kit gate to each thing it stops (RDQ, WRQ by NOR2; the mode register by A21O and O21AI); the trim register loads through a kit clock gate enabled by NOR2(RET, !RDY); benches/retpath.sp times RET against the clock and bisects the least setup | least RET setup 6.13 ns before, 2.06 ns after at ss_cold (margin 0.94 ns); 0.38 to 1.22 ns at the other corners; pattern at ss_cold 0 errors, trim_moves 0 (16 errors before); 3.63 ns at the crossing sf, 1.1 V, 0 C (signoff/pending: retpath-sf-cold) | `signoff sim signoff/sram16x16.toml retpath --corner C` and `pattern --corner ss_cold --samples 0` at 08ad568; `make crossings` |
| RV-6 | CI sits at 85% of its hard limit | scripts/jobs.sh takes signoff's job count from cores and memory (six here); each bench's one-thread wall time and every change of method shown old against new in "CI time of sram16x16"; trtol 20 in pattern and standby (222ff13), shown old against new at every corner of their rows | read at ss_cold: the same bits, t_access +0.78% (0 C) and +0.53% (70 C); sa at ss_cold, 30 samples: the same decisions; pattern at tt: the same errors and rail (0.5821 steps against 0.58); at ss_cold 16 errors in both, rail 0.385 against 0.39 steps; gear with the default chgtol refused (48 errors at ss_cold); the CI run at 5e2457d took 6550 s and the CI run of 2cc326b did not finish within 7200 s; at 988e73e the generator benches' array as one tile (the same figures to 0.005 mV but for 0.66 mV at the ladder's code 15) and pattern with bypass (the same bits and trim moves at all five corners, the rail error up to 0.054 step larger) (signoff/pending: ci-time); at bb6c0b3 each change old against new: read t_access 9.6335 against 9.6367 ns, standby ff_hot 14.063 against 14.061 nA, active 0.17441 against 0.1743 uA, a sense-amplifier sample the same to 0.1 ps, periph_access the same to five digits; standby's 5 us sleep step refused (alternation at tt, 37 C); the CI run of 7277050 did not finish within 7200 s, bb6c0b3 took 6966 s here; trtol 20: pattern 0 errors and trim_moves 0 at all five corners in both, rail_err_steps within 0.0055 step, the rail's least value within 1.1 mV, 34 to 37% fewer points; standby ff_hot 14.056 against 14.063 nA, tt 37 C 8.7119 against 8.7107 nA; read +0.92% and +0.63% but under the planted fault its 70 C run read a word wrong (the CI run of c7b4357 failed its fault check), so read keeps the default; sa at trtol 20 refused (ff_hot sample 13 undecided); the CI run of d92774b took 4111 s here, SIGNOFF OPEN, the fault caught | the runs named in "CI time of sram16x16", with The array load and pattern's bypass and The CI run of 7277050 and the operating points, Truncation-error tolerance, The CI run of c7b4357, The CI run of d92774b |
| RV-7 | After power-up or a TRIM load the tap needs milliseconds to a second | the tap's hold capacitor is a capacitive divider matched to the ladder: 30 MIM units of 162 fF on SEL, code + 4 of them on VDD through buffered TQ (08edd28), so SEL moves with TQ and VDD by charge and no wait is needed; reviewed before it was built out ("Design review: cases held against the plan", the tap's capacitive hold: GR-7 made the units 4x larger); settle_trim (a TRIM load down from code + 1 and up from code - 1, entry at the next edge, through the sequencer) and settle_ramp (power-up from 0 V in 10 us and over 10 ms, RST_N at half the supply, the first TRIM load 5 ms after RST_N) with rows of their own at every corner | settle_trim: the tap within 0.25 step 0 to 0.41 us after the load at every corner, at most 0.045 step above the loaded code (ff_hot), the rail in the following retention within 0.57 step; settle_ramp: within 0.25 step by 5.0 ms after RST_N (0.1 to 0.2 us after the load), the rail within 0.61 step (sf_hot, slow ramp); the review's 1 s power-up decks at ss_cold: the tap 0.12 step low at worst (0.40 with 1.3 pF); the whole macro from power-up read every bit right (powerup_fast at tt, powerup_slow at ss_cold); the trim walk with 1 ms a step never above its code (the review, sf_hot and fs_hot) | `signoff sim signoff/sram16x16.toml settle_trim --corner C` and `settle_ramp --corner C` at 08edd28 (every corner); the review's rv_pwrl, rv_pwrs, rv_pwr decks at 08edd28's cell; powerup_fast tt and powerup_slow ss_cold at db4e281 |
| RV-8 | A running clock in retention takes standby to the limit | the sequencer's clock gated in retention by a kit clock gate (dlclkp_4) whose enable is NAND2(RETENTION, RET), the mode register, counter and trim register's clock gate on its output; seq_timing checks that five edges at 10 MHz with RET held 1 leave the sequencer asleep and that RET = 0 at its setup wakes it; standby_clk adds two windows with CLK at 10 MHz and RET held 1 after its clock-stopped windows; seq_standby_clk takes the sequencer's share on its extracted cells; project rows standby_clocked (at most 150 nA) and standby_clocked_seq (at most 125 nA) at ff_hot | the whole macro 76.05 nA with the plain sequencer (its share 51.37 nA), 14.21 nA stopped; the extracted sequencer 106.07 nA against 50.83 nA plain beside it, so 131.3 nA with junction areas; seq_timing 0 fails at all five corners | `signoff sim` of standby_clk at 93018f4 and of seq_standby_clk at 0953045, ff_hot; seq_timing at 93018f4, five corners |
| RV-9 | A clock that stops in entry leaves the generator boosted | the datasheet's rule, benched: the clock runs through entry; entry ends at the 24th rising edge after the entry edge, which the host counts (RDY stays 0); a clock stopped earlier keeps the boosted bias; entry_stop stops the clock two edges after the entry edge for 200 us and restarts it, with a row (entry_stopped_clock, every bit kept) at every corner | every bit kept at every corner (least margin 303.2 mV at tt); current while stopped 0.75 uA (ss_cold), 0.99 (sf_hot), 1.23 (fs_hot), 1.56 (tt), 2.50 uA (ff_hot), in the datasheet; the rail within a step of its code while stopped and within 0.63 step after the restart | `signoff sim signoff/sram16x16.toml entry_stop --corner C` at cba9dfa (every corner) |
| RV-10 | The generator's benches enter unlike the macro | retention and entry_stop drive the generator from the synthesised sequencer (cell seq, CLK at 2 MHz through clkbuf_16, pgate on PG_N) with a 20 ns step bound through the entry (46a4980); ladder, startup and startup_ramp switch BYP_N, RETEN and BOOST from one source edge, as the sequencer's one edge does (cheaper: signoff/pending generator-bench-time); settle_trim enters through the sequencer too | the block benches now show the undershoot the macro showed: the rail's least value after the entry edge 229.9 (tt), 233.0 (ss_cold), 320.3 mV (sf_hot) against floors of 240, 256.7 and 330 mV; 272.7 (ff_hot) and 307.5 mV (fs_hot) above theirs; two attempts at mending it recorded in the generator's design notes (1 and 2 pF on VRET; 2 pF starved code 15 at ss_cold), not mended (signoff/pending: entry-undershoot); retention_rail at fs_hot 1.0016 step with the 1.3 pF hold of ac2b29b (code 0 loaded from the reset code 15 at the edge before the entry), 0.962 with the 4.9 pF hold; in the CI run started at e2dbed3 no value at ss_cold, code 15 (the sequencer's BOOST did not fall within the bench's clock edges, cause not found: signoff/pending) | `signoff sim signoff/sram16x16.toml retention --corner C` at 46a4980; the generator's design notes, the entry through the sequencer |
| GR-1 | The rail leaves its band under mismatch (review of the current-mode generator) | not fixed: L = 2 on the output mirrors made no difference; the header at 7 units (zero-error point at one tail) tried on a copy; the fix needs the zero-error point at the hot load or gain at DC | up to 1.35 steps in 4 samples (signoff/pending: retention-mismatch); it costs hold_snm at sf_hot in CI, 29.40 mV (signoff/pending: hold_snm) | the review's `retention --samples 4` at sf_hot and fs_hot, fe22476; the CI run at 5e2457d |
| GR-2 | Power-up from a VDD ramp leaves the tap far from its code | the tap's hold a capacitive divider matched to the ladder (as RV-7) | the tap within 0.25 step at the first TRIM load after power-up at every corner (settle_ramp), 0.12 step low at worst at ss_cold over a second (as GR-7); before: 144.8 to 278.7 mV short 6 ms after the ramp at tt, ss_cold and sf_hot | `signoff sim signoff/sram16x16.toml settle_ramp --corner C` at 08edd28; the review's `startup_ramp --corner C` at fe22476 (before) |
| GR-3 | A TRIM change barely moves the rail | as RV-7: SEL moves with TQ by charge | settle_trim: the tap within 0.25 step of the loaded code within 0.41 us at every corner, the rail in the retention at the next edge within 0.57 step (before: code 7 to 8 at sf_hot left the rail 1.27 steps low after 3 ms) | `signoff sim signoff/sram16x16.toml settle_trim --corner C` at 08edd28 |
| GR-4 | The input stage leaves its range | code 15 boosted: tail headroom printed by loop and ladder; three attempts recorded in the generator's design notes | -40, -94 and -73 mV at tt, ss_cold and sf_hot; the rail holds (signoff/pending: input-range-code15-boosted) | `signoff sim signoff/sram16x16.toml loop --corner C` at b6197a8 |
| GR-5 | The loop bench reads no phase margin at ss_cold | the loop bench finds its operating point by Newton (itl1 2000) from node sets near retention and prints whether the array holds its checkerboard | 65.1 deg at ss_cold, 62.8 to 82.0 deg elsewhere | `signoff sim signoff/sram16x16.toml loop --corner C` at b6197a8 |
| GR-6 | Quiescent current at fs_hot above the share stated at ff_hot | recorded; the standby row is at ff_hot, where the generator draws 11.9 nA of its 15 nA share | 20.2 nA at fs_hot, 8.40 nA at tt, 37 C against the 5 nA stretch (signoff/pending: generator-quiescent-stretch) | `signoff sim signoff/sram16x16.toml retention --corner C` at b6197a8 |
| GR-7 | The tap sits up to 0.41 step under its code after power-up (review of the tap's capacitive hold) | the hold's units 4x larger (43 to 162 fF, 4.9 pF in all, 9ebd9ee): the ladder's unsettled nodes drain a quarter of the charge-share; settle_ramp runs both ramps at every corner | the review's deck (10 us ramp, load at 10 ms, ss_cold, 1 s): 0.10 step at the load, 0.12 at worst (0.37 and 0.41 with 1.3 pF); 10 ms ramp at ss_cold 0.10 step; tt 0.09 step; sf, 1.1 V, 0 C 0.03 step | the review's rv_pwrl, rv_pwrs, rv_pwr decks on 08edd28's cell (`signoff sim` of a scratch configuration and scratch decks outside the repository, not committed) |
| GR-8 | The generator's retention benches hide an entry undershoot under the floor | retention and entry_stop follow the entry with a 20 ns step bound (46a4980); settle_trim takes the rail's least value from the entry edge at its own bound | as RV-10: under the floor at tt, ss_cold and sf_hot; not mended (signoff/pending: entry-undershoot) | as RV-10 |
| generator-dc-path | The generator's operating point depends on the solver's path (found while speeding the hold-SNM sweeps) | not fixed; listed in signoff/pending (generator-dc-path) | rail up to about 1 mV apart between the old and new snm decks at sf_hot and fs_hot (hold SNM up to 0.8 mV), also at reltol 1e-6; at ss_cold, nominal, reltol 1e-6 with source stepping, a second solution with the selector at 19 mV and the rail at 61 mV | `signoff sim signoff/sram16x16.toml snm --samples 30` at f0b36dc and 93ab4b4 ("CI time of sram16x16", The hold-SNM bench's sweeps); copies of run.sp |
| fs_hot-code0 | The 7-unit header leaves code 0 at fs_hot out of its band | the OTA's loads at 2 units with the header drive and pull-down doubled (e3c7988) | retention_rail at fs_hot, code 0: 1.10 steps at f0b36dc, 0.92 at e3c7988; the pair's room at code 0, fs_hot -67 then -51 mV | `signoff sim signoff/sram16x16.toml retention loop` at f0b36dc and e3c7988 |
| inputs-in-retention | The datasheet never said what inputs other than CLK may do in retention | the datasheet's retention row and "Block interfaces": every input but CLK is held still in retention; the standby figures assume it | documents only; no bench of moving inputs in retention | none (documents) |
| seq-input-timing | Extracted sequencer cells missed 3 ns setups and holds at ss_cold; clocked standby read low | 4x clock gate, NAND4 qualifiers, 6 ns setups; extracted clocked share | 0 fails; 131.3 nA | seq_timing(_margin), five corners; seq_standby_clk, ff_hot |
| ladder-1v3 | Code 0 read 201.9 mV at ss, 1.3 V, 0 C | ladder element W = 3; row ladder_lowest_crossings | 198.5 mV; sf, 1.3 V, 0 C 207.4 pending | ladder, tt/ss/ff at 1.1, 1.3 V, 0, 70 C |
| reset-fast-ramp | RST_N at half of a 10 us ramp left the sequencer unreset at ss, 1.1 V, 0 C | datasheet's reset row and "Block interfaces" narrowed: VDD in range, or a 10 ms ramp | fails; pending | documents only, not benched |
