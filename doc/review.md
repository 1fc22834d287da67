# Review table of sram16x16

One row for each finding of the design review of the plan (round 1: ordinary operation OP,
limits and mode changes LM, budgets BG), and for the cases of the second review. Each names the
test or run that answers it and what that run gave. "Run" names the bench and corner of a
`signoff sim` or `signoff run` of signoff/sram16x16.toml; figures are from the schematic unless
a row says otherwise.

| key | finding | answered by | result | run |
|---|---|---|---|---|
| OP-1 | Retention entry drives the rail to about 0 V | retgen: pull-down capped by a bias mirror, boosted bias for the counted entry (BOOST, 24 clocks at 2 MHz at most), current-mode output stage (generator's design notes, attempt 3); startup and pattern print the rail's minimum after the bypass opens beside code less one step (vret_min_mv, floor_mv) | pattern: rail minimum after the bypass opens 275 mV (tt), 328 (ff_hot), 389 (sf_hot), 348 (fs_hot) against floors of 240, 260, 330, 293 mV: met; at ss_cold 235 mV against 257 mV (CI run of 449cf0f and again at 02d2edc; that sleep ran with the trim register at 12, loaded by mistake at the entry edge); startup: 285 mV against 240 (tt), 285 against 257 (ss_cold), 315 against 293 (fs_hot), but 252 against 260 at ff_hot and 270 against 330 at sf_hot, where the rail never reaches its code (generator_startup, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc); `signoff sim signoff/sram16x16.toml loop startup -j 1` |
| OP-2 | A write stores the next word | D latched in each column at CLK rising (wrdrv); pattern turns A and D to their complements 3 ns after CLK rises (the datasheet's hold) and reads every row back | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (CI run of 449cf0f, and again at 02d2edc), all in row 5, where RET at its 3 ns setup did not stop the write presented at the entry edge (missed, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| OP-3 | The OTA cannot hold its output where a common-gate stage needs it | split output from the start: the pull-down a mirror of the OTA's output diode, the header's gate driven in current mode (no level shift); ladder prints the tail and output headroom at codes 0 and 15 | output headroom at code 0: 48.8 mV (tt), 92.7 (ss_cold), 11.2 (ff_hot), 155.9 (sf_hot), -90.7 mV (fs_hot); at code 15 the rail is lost at most corners (ladder rows pending) | `signoff sim signoff/sram16x16.toml ladder --corner C` at each corner |
| OP-4 | The tap is a gigaohm node that entry kicks | OTA pair biased in every mode; 1.25 pF hold capacitor on the selector output; pattern's rail_err_steps against (trim_code + 4) VDD / 30 computed from the measured supply over the last 10 us of each sleep | rail_err_steps 0.58 (tt), 0.73 (ff_hot), 0.77 (sf_hot), 0.75 (fs_hot), 0.39 (ss_cold; CI run of 449cf0f and again at 02d2edc) against at most 1: met | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| OP-5 | Hold SNM judged at an ideal tap | snm feeds the cell from the generator at code trim_code - 1, bitlines at 0 V and at VRET, the worse taken | hold_snm worst of 30 samples at each corner: tt 74.5, ss_cold 71.1, ff_hot 83.8, sf_hot 59.0, fs_hot 70.9 mV against at least 30 mV: met | `signoff sim signoff/sram16x16.toml snm wm sa ladder loop startup -j 4` (snm part; 28 of 30 samples at fs_hot) and the CI run of 449cf0f (all 150) |
| LM-1 | No single OTA bias meets both the entry and the standby budget | entry is the sequencer's counted phase with BOOST; quiescent bias in retention; loop prints the phase margin quiescent and boosted at codes 0 and 15 | phase margin quiescent / boosted at code 0: 71.7 / 69.7 deg (tt), 66.4 / 61.1 (ss_cold), 87.6 / 81.5 (ff_hot), 97.5 / 74.0 (sf_hot), 92.5 / 99.3 (fs_hot); at code 15 boosted 13.3 deg at ss_cold: missed (pending) | `signoff sim signoff/sram16x16.toml loop startup -j 1` |
| LM-2 | The write window is not nested inside a stable address | address latched in the decoder before CLK rises; enables raised by CLK through the timing block; pattern writes rows 0 to 15 in turn (7 to 8) and reads 15 then 0 to 14 (15 to 0), with A and D at their setup and hold limits | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (CI run of 449cf0f, and again at 02d2edc), all in row 5, where RET at its 3 ns setup did not stop the write presented at the entry edge (missed, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| LM-3 | Sixteen StrongARMs kick one VREF net | 3 pF of VREF decoupling in pgate; the datasheet's largest source impedance 20 kOhm (a kit resistor in every bench); sa fires all 16 on one VREF through it, at VDD - 0.25 V and VDD - 0.35 V, with a solid word on one footer and the far cell | sa: errors 0 in all 150 samples (30 a corner); least margin 255.5 mV (ff_hot), VREF kick 4.1 to 4.4 mV at ss_cold and 8.4 to 9.2 mV at ff_hot over the samples | `signoff sim signoff/sram16x16.toml sa -j 2` at 02d2edc |
| LM-4 | Upper codes lie outside the OTA's input range, and .op hides it | ladder measures VRET at all 16 codes after a transient entry; loop prints the unity-gain frequency beside the phase margin at code 15 | unity-gain frequency at code 15, boosted: 477 kHz (tt), 65 kHz (ss_cold, 13.3 deg), 1042 kHz (ff_hot); the ladder after a transient entry loses codes 8 to 15 at tt and ff_hot and misplaces them elsewhere (ladder_step_min, ladder_step_max pending); a DC sweep would not have shown it | `signoff sim signoff/sram16x16.toml ladder --corner C` at each corner; `signoff sim signoff/sram16x16.toml loop startup -j 1` |
| LM-5 | Trim steps and power-up leave the tap unsettled | trim register loaded only at an edge with RDY = 1 and RET = 0, reset to 15; pattern swings TRIM3 from before the first entry edge to the end of that sleep and prints trim_moves; benches enter retention through the sequencer in a transient | trim_moves 0 at tt, ff_hot, sf_hot and fs_hot, 1 at ss_cold (the register loaded at the entry edge: RET at its setup came too late there; pattern pending); the settling wait after a TRIM load and the power-up wait are not measured (signoff/pending: settling-wait) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| BG-1 | The generator's share against its entry | split drive as the baseline, BOOST for entry only; standby prints the generator's current; startup prints settling from a reference started from zero current | generator current 9.1 nA at ff_hot, 70 C and 6.6 nA at tt, 37 C (standby at 02d2edc), 5.4 to 15.9 nA in the start-up bench; start-up 4.1 us at ss_cold; over the 4 + 6 + 2 nA split at ff_hot | `signoff sim signoff/sram16x16.toml standby --corner ff_hot` and `--corner tt --at temp=37`; `signoff sim signoff/sram16x16.toml loop startup -j 1` |
| BG-2 | A pMOS-input OTA cannot follow the upper taps | lvt pair with each ladder device in its own well; the 16-code ladder at every corner | lowest code 131.6 to 198.9 mV at the five corners (met); codes 0 to 7 step 33 to 43 mV everywhere; codes 8 to 15 lost or out of order (pending) | `signoff sim signoff/sram16x16.toml ladder --corner C` at each corner |
| BG-3 | The kit's flip-flop eats the read-access budget | no kit cell between CLK and a row line: address latches in the decoder, a self-timed timing block, the sequencer only qualifies (RDQ, WRQ) ahead of the edge; read prints each stage | read at ss_cold: t_access 9.58 ns at 0 C (CLK to FEN 1.20, RDEN 2.60, RWL 3.73, SAE 7.49 ns) and 6.49 ns at 70 C, against at most 20 ns: met | `signoff sim signoff/sram16x16.toml read --corner ss_cold` |
| BG-4 | The standby allocation is full at hd-like sizes | periphery on VDDP behind an hvt header, off in retention, with clamps on row lines and Q; standby prints each part's current (array on VRET, VDDP header, seq, retgen) | standby at ff_hot, 70 C: 4.0 nA in all (array 0.23, generator 9.1, sequencer -1.8, header -1.9, decoder -1.1 nA) against 150 nA; at tt, 37 C 36.0 nA (sequencer 22.1 nA); parts that read negative are still returning charge in the averaging window, so the figure is not trusted yet (signoff/pending: standby-parts) | `signoff sim signoff/sram16x16.toml standby --corner ff_hot` and `--corner tt --at temp=37` (02d2edc) |
| BG-5 | CI's time budget did not count the runs | each bench's wall time recorded below and in the results; six jobs at once by memory; the CI run of 449cf0f did not finish within CI's 7200 s, so the benches' step bounds, loads and start states were cut (design-failure notes, Flow) | wall times at 02d2edc on a machine running eight jobs: pattern 42 to 51 min a corner (over the 15 min budget), read 6 min for both temperatures, standby 12 to 16 min, active 9 min, ladder about 6 min a corner, sa about 40 s a sample; unchanged benches from the earlier runs: loop and start-up 2 to 3 min a corner, snm 10 to 45 s and wm about 14 s a sample; the whole CI run still takes over an hour, past the 30 minute aim (signoff/pending: ci-time) | the runs named in this table |
| review 2, case 1 | BOOST counted in clocks with no maximum clock frequency | the datasheet bounds the clock through entry and wake at 2 MHz; N_ENTER = 24 clocks, at least 12 us; pattern enters at 2 MHz | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (CI run of 449cf0f, and again at 02d2edc), all in row 5, where RET at its 3 ns setup did not stop the write presented at the entry edge (missed, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| review 2, case 2 | RET = 1 and EN = 1 at one edge start an access and an entry together | RDQ and WRQ gated by !RET (RET wins, also over a trim load); pattern presents a write of the inverted word with RET at its first entry edge and reads the row back unchanged | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (CI run of 449cf0f, and again at 02d2edc), all in row 5, where RET at its 3 ns setup did not stop the write presented at the entry edge (missed, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| review 2, case 3 | After a reset the tap can sit at the reset code | trim register resets to 15; the datasheet's settling wait runs from the first clock that loads TRIM after a reset or TRIM change | the register's reset value is in rtl/seq.sv; the wait is not measured yet (signoff/pending: settling-wait) | (no run) |
| review 2, case 4 | Reset in retention skips the wake order | reset enters the clamped wake and counts it; SLEEP clears timing's latches; pattern ends its second sleep with a reset and reads the retained inverse | pattern errors 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (CI run of 449cf0f, and again at 02d2edc), all in row 5, where RET at its 3 ns setup did not stop the write presented at the entry edge (missed, pending) | `signoff sim signoff/sram16x16.toml pattern --corner C --samples 0` at each corner (02d2edc) |
| review 2, case 5 | Hold SNM and the sleeping bitlines | snm with bitlines at 0 V and at VRET, the worse taken | as OP-5 | as OP-5 |
