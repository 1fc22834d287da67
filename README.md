# sram16x16: a 256-bit retention SRAM macro on SKY130

sram16x16 is a hard macro of 16 words of 16 bits for an implantable stimulator chip, designed at
transistor level on the open SKY130 kit. Each bit is a 9T multi-threshold cell: a
standard-threshold storage half (nfet_01v8/pfet_01v8) on a drowsy retention rail VRET, and a
decoupled read half of nfet_01v8_lvt devices under a row-shared footer. In retention the
periphery is switched off behind an hvt header and the array keeps its data on VRET, which a
MOS-only generator holds at one of 16 trimmed levels, (code + 4) VDD / 30. Supply 1.1 to 1.3 V,
0 to 70 C.

## Block diagram

```
 CLK RST_N EN WE RET TRIM[3:0]        A[3:0]              D[15:0]            VREF (pin)
      |                                 |                    |                  |
 +----v-----+ RDQ,WRQ +--------+        |                    |                  |
 |   seq    |-------->| timing |--WLEN,RDEN,FEN-->+----------v---+      +-------v------+
 | (kit hd  |  SLEEP  |        |                  |   decoder    |      | pgate        |
 |  cells,  |-------->|        |--PCW_N,PCR_N,WEN,SAE-----+      |      | hvt header   |
 | on VDD)  |         +--------+                  | latches,4:16 |      | VDD -> VDDP, |
 |          |  PG_N ------------------------------------------------->  | VREF decap   |
 |          |                                     | WL RWL FOOT  |      +--------------+
 |          | TQ[3:0] RETEN BOOST BYP_N           +------+-------+
 +----------+-----------+                                | 16 rows x (WL, RWL, FOOT)
                        v                         +------v-------------------------------+
                 +-------------+   VRET           | array16x16: 4 x 4 tile4x4             |
                 |   retgen    |----------------->| (bitcell x 16 + rowfoot x 4 each)     |
                 | ladder 30 x |                  +------+-------------------------------+
                 | pMOS, 16:1  |                         | 16 columns x (BL, BLB, RBL)
                 | tap, OTA,   |                  +------v-------------------------------+
                 | header/pull |                  | per column: precharge, wrdrv (D latch)|
                 | down, bypass|                  | sa (StrongARM, SR latch, Q clamp)     |
                 +-------------+                  +------+-------------------------------+
                                                         v
                                                   Q[15:0], RDY (from seq)
```

Blocks are one SPICE subcircuit a file in cells/; the sequencer is SystemVerilog (rtl/seq.sv)
synthesised to sky130_fd_sc_hd and simulated as the kit's transistors; top/ holds the array and
the macro, written by scripts/gen_top.py. "Block interfaces of sram16x16" (doc folder) is the port contract.

## Results

Every figure below is from the schematic: transistors with junction areas and estimated wire
loads, the sequencer as the kit's standard cells, nothing drawn yet. None is from an extracted
layout or from the model (neither exists yet). Rows marked "CI run at e2dbed3" come from the CI
run of this session (`.ci/run` on a fresh clone of e2dbed3 with ../shared beside it, empty
HOME, `signoff run signoff/sram16x16.toml -j 7`, started 2026-12-27 20:36 UTC; the spec check
took 4501 s and ended SIGNOFF FAIL: retention_rail gave no value at ss_cold, code 15 (since
met with the sequencer's 4x clock gate), and the stretch rows' standby at tt, 37 C was refused by its measurement (the clocked
windows, since moved to standby_clk, d211b91); nothing else ran on the machine but two standby
runs in its last 40 minutes). Others come from a `signoff sim` of one bench, named with its
corner and commit (one ngspice thread, on a machine shared with other runs), or from the CI run
of d92774b. Figures are on nominal devices unless samples are named. What is not met stands in
signoff/pending. One-thread wall times are in "CI time of sram16x16" (doc folder).

| row | figure | limit | corner | value | run | state |
|---|---|---|---|---|---|---|
| pattern_typical | pattern.errors | 0 | tt | 0 (rail_err_steps 0.58) | CI run at e2dbed3 | met |
| pattern | pattern.errors | 0 | every corner | 0 at every corner; the rail's least value after the bypass opens dips under code less one step in the first boosted entry (signoff/pending: entry-undershoot) | CI run at e2dbed3 | met |
| pattern_rail | pattern.rail_err_steps | at most 1 | every corner | tt 0.58, ss_cold 0.47, ff_hot 0.62, sf_hot 0.31, fs_hot 0.58 | CI run at e2dbed3 | met |
| retention_rail (project row) | retention.rail_err_steps | at most 1 | every corner | tt 0.735, ss_cold 0.629, ff_hot 0.700, sf_hot 0.634, fs_hot 0.963 (code 0 the worst at each; the trim code 0.21 to 0.56, code 15 0.12 to 0.45) | `signoff sim signoff/sram16x16.toml retention --corner tt,ss_cold,ff_hot,sf_hot,fs_hot` on b80d1ac's cell | met |
| read_access | read.t_access_ns | at most 20 | ss_cold, 0 and 70 C | 9.566 (0 C), 6.487 (70 C), every bit right | CI run at e2dbed3 | met |
| hold_snm | snm.hold_snm_mv | at least 30, 30 samples | every corner | worst 39.29 (sf_hot, sample 20) | CI run at e2dbed3 | met |
| write_margin | wm.wtv_mv | at least 150, 30 samples | ss_cold, 0 and 70 C | worst 277.45 (70 C, sample 18) | CI run at e2dbed3 | met |
| standby_current | standby.i_standby_na | at most 150 | ff_hot | 14.14 nA, settled in two windows, every part positive: generator 12.24, sequencer 0.87, array 0.66, header 0.28, decoder 0.054, sense amplifiers 0.030 nA | CI run at e2dbed3 | met |
| average_current | active.i_avg_ua | at most 0.5 | tt | 0.177 uA (idle 10.34 nA, settled in two windows; 1.508 pC a write, 1.817 pC a read) | CI run at e2dbed3 | met |
| ladder_lowest | ladder.lowest_mv | at most 200 | every corner | tt 182.6, ss_cold 168.3, ff_hot 194.6, sf_hot 160.8, fs_hot 170.6 | `signoff sim signoff/sram16x16.toml ladder --corner C` on b80d1ac's cell (about 40 s a run) | met |
| ladder_step_min | ladder.step_min_mv | at least 30 | every corner | tt 38.7, ss_cold 35.0, ff_hot 41.8, sf_hot 31.9, fs_hot 32.4 | as above | met |
| ladder_step_max | ladder.step_max_mv | at most 50 | every corner | tt 40.3, ss_cold 37.1, ff_hot 43.2, sf_hot 35.4, fs_hot 37.1 | as above | met |
| ladder_lowest_crossings (project row) | ladder.lowest_mv | at most 200 | tt, ss_cold, ff_hot at 1.1 and 1.3 V, 0 and 70 C | 1.3 V: tt 196.0 (0 C), 197.8 (70 C); ss 198.5 (0 C), 198.0 (70 C); ff 195.9 (0 C), 194.6 (70 C); 1.1 V: 165.2 to 168.5; every step 35.0 to 44.2 mV. The crossing sf, 1.3 V, 0 C, outside the row, reads 207.4 mV (signoff/pending: ladder-sf-cold) | `signoff sim signoff/sram16x16.toml ladder --corner tt,ss_cold,ff_hot --at vdd=1.1,1.3 --at temp=0,70` on b80d1ac's cell | met |
| generator_phase_margin | loop.pm_deg | at least 45 | every corner | tt 53.3, ss_cold 56.2, ff_hot 53.7, sf_hot 53.1, fs_hot 70.4 | `signoff sim signoff/sram16x16.toml loop --corner C` on b80d1ac's cell | met |
| generator_startup | startup.t_settle_us | at most 10 | every corner | tt 1.92, ss_cold 3.39, ff_hot 1.25, sf_hot 2.46, fs_hot 2.37 | `signoff sim signoff/sram16x16.toml startup --corner C` on b80d1ac's cell | met |
| sense_mismatch | sa.errors | 0, 30 samples | every corner | 0 in all 150 samples | CI run at e2dbed3 | met |
| standby_clocked (project row) | standby_clk.i_standby_clk_na | at most 150 | ff_hot | 76.05 nA with CLK at 10 MHz and RET held 1, settled in two windows of 20 periods (76.11 and 76.05 nA), every part positive: sequencer 51.37, generator 12.31, header 6.75, decoder 3.39, sense amplifiers 1.57, array 0.67 nA; 14.21 nA with the clock stopped (sequencer 0.94 nA). The sequencer on the kit's plain cell netlists; with its cells' junction areas and wire loads it draws 55.2 nA more (standby_clocked_seq, next row), so the macro's figure is 131.3 nA (76.05 + 55.24; the rest of the macro as measured here) | `signoff sim signoff/sram16x16.toml standby_clk --corner ff_hot` at 93018f4 (913 s wall) | met: 131.3 nA with the sequencer's junction areas |
| standby_clocked_seq (project row) | seq_standby_clk.i_seq_clk_rc_na | at most 125 (150 less the rest of standby_clocked, 24.7 nA) | ff_hot | 106.07 nA: the sequencer with its cells extracted (junction areas, wire loads) in retention, CLK at 10 MHz, RET held 1, the worse of two held input levels (106.07 with EN = WE = 0 and TRIM at the code, 106.06 with their complements), settled in two windows of 10 periods (105.37 and 106.07 nA); the same sequencer on the kit's plain netlists beside it 50.83 nA (standby_clk's share 51.37 nA), so junction areas and wires add 55.24 nA | `signoff sim signoff/sram16x16.toml seq_standby_clk --corner ff_hot` on the tree of 0953045 (581 s wall) | met |
| settle_trim_time (project row) | settle_trim.t_sel_us | at most 1000 us | every corner | the tap within 0.25 step of the loaded code at most 0.44 us after the load (ss_cold; 0 at the other corners), a TRIM load down from code + 1 and up from code - 1 through the sequencer | CI run at e2dbed3 | met |
| settle_trim_over (project row) | settle_trim.sel_over_steps | at most 0.25 | every corner | at most 0.045 step above the loaded code (ff_hot); least -0.201 (sf_hot) | CI run at e2dbed3 | met |
| settle_trim_rail (project row) | settle_trim.rail_err_steps | at most 1 | every corner | retention entered at the edge after the load: 0.20 to 0.57 step (worst ff_hot) | CI run at e2dbed3 | met |
| settle_ramp_time (project row) | settle_ramp.t_sel_us | at most 10 000 us | every corner | power-up from 0 V in 10 us and over 10 ms (RST_N at half the supply), the first TRIM load 5 ms after RST_N: the tap within 0.25 step by 5 000.1 us after RST_N at ss_cold (0.1 us after the load), at once elsewhere | CI run at e2dbed3 | met |
| settle_ramp_rail (project row) | settle_ramp.rail_err_steps | at most 1 | every corner | 0.52 to 0.61 step (worst sf_hot) | CI run at e2dbed3 | met |
| entry_stopped_clock (project row) | entry_stop.bit_margin_mv | at least 0 | every corner | every bit kept with the clock stopped 200 us in entry: least margin tt 300.4, ss_cold 303.7, ff_hot 321.7, sf_hot 363.7, fs_hot 334.6 mV; the boosted current while stopped 0.75 (ss_cold) to 2.50 uA (ff_hot; entry_stop at cba9dfa) | CI run at e2dbed3 | met |
| seq_input_timing (project row) | seq_timing.fails | 0 | every corner | 0 at all five: every access, trim load, the entry, the counted entry, retention through a stopped clock with RET moving, and the wake, with EN, WE, RET set up 6 ns, TRIM 3 ns, holds 3 ns (TRIM 6 ns) at the pins; the sequencer's cells extracted (seq_rc); at ss_cold WE to RDQ 2.80 ns, GCLK 1.92 ns and the trim clock 4.37 ns after CLK | `signoff sim signoff/sram16x16.toml seq_timing seq_timing_margin --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 6` on the tree of 93018f4 (its extracted netlist then named seq), 308 to 362 s a run | met |
| seq_input_timing_margin (project row) | seq_timing_margin.fails_margin | 0 | every corner | 0 at all five with each setup and hold 1 ns shorter | as above, 351 to 407 s a run | met |
| standby_typical_37c (stretch) | standby.i_standby_na | at most 20 | tt, 37 C | 8.75 nA, settled in two windows (8.77 and 8.75 nA; generator 8.66 nA) | `signoff sim signoff/sram16x16.toml standby --corner tt --at temp=37` on b80d1ac's cell | met |
| generator_quiescent (stretch) | standby.i_gen_na | at most 5 | tt, 37 C | 8.66 nA (12.83 nA at ff_hot, 70 C, inside its 15 nA share; retention bench) | as above; retention --corner ff_hot on b80d1ac's cell | missed (stretch, gates nothing) |
| model_standby_agreement | model.standby_err_pct | at most 20 | every corner | no model yet | | not built |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | tt | no bench yet | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | flow.* | 0, 0 ns, 0 ns, 5% | tt | no flow script yet | | not built |

Since 46a4980 retention and entry_stop drive the generator from the synthesised sequencer, as
the macro does, with the step bounded at 20 ns through the entry; ladder, startup and
startup_ramp switch BYP_N, RETEN and BOOST together from one source edge. The generator rows
above (retention_rail, the ladder rows, generator_phase_margin, generator_startup) are from
`signoff sim` runs on the cell of b80d1ac (the ladder element at W = 3), schematic. They show
the entry undershoot under code less one step at tt, ss_cold and sf_hot (signoff/pending:
entry-undershoot; the generator's design notes, "Entry through the sequencer").

The whole macro from a power-up (benches/powerup_fast.sp and powerup_slow.sp, the commands of
`make power-up`: VDD from 0 V with every node at 0 V, RST_N released, the counted wake and the
first TRIM load, a checkerboard written, retention at the next edge, 2 ms asleep, every row read
back; schematic, one thread, at db4e281): powerup_fast at tt (10 us ramp, RST_N at 20 us) read
every bit right, the rail 217.5 to 309.3 mV against a floor of 240 mV and a ceiling of 320 mV,
under the floor only in the entry undershoot, rail_err_steps 0.40 (56.0 min); powerup_slow at
ss_cold (10 ms ramp, RST_N at 5 ms, half the supply) every bit right, 230.6 to 313.8 mV against
256.7 and 330 mV, likewise, 0.34 step (65.6 min). powerup_slow at tt and powerup_fast at ss_cold
were not run (signoff/pending: power-up-corners). The long retention bench below was not run to
its end on the changed circuit (signoff/pending: long-retention-corners); its figures are from
the generator of e3c7988 and the sequencer before its clock gate.

Retention in a real sleep: the whole macro through a 2 ms retention (benches/longret.sp, the
command of `make long-retention`: checkerboard written, 2 ms asleep, every row read back, then
the inverse), schematic, one thread. On the generator of e3c7988 (header 7 units, loads 2; runs
at c8a3a05): ss_cold every bit right, the rail's least 232.8 mV and greatest 315.6 mV over the
whole sleep against code less one step 256.7 mV, under it only in the boosted entry's undershoot
(rail_err_steps 0.35; 71 min, `make long-retention` beside CI); tt every bit right, 222.6 to
309.7 mV against 240 mV, under it only in the entry undershoot (0.19 step; 59.6 min); sf_hot
every bit right, 325.9 to 389.7 mV against 330 mV, likewise (0.13 step; 59.9 min); ff_hot
(run at 14ea0fc, the same generator) every bit right, 283.4 to 341.2 mV against 260 mV and a
ceiling of 346.7 mV (0.41 step; 84.9 min beside CI); fs_hot (at bb6c0b3) every bit right,
319.1 to 371.1 mV against a floor of 293.3 mV, but 4.4 mV over its ceiling of code plus one
step (366.7 mV) at the first boost's release, from 19.41 to 21.07 us; from 10 us after the boost
to the end of each sleep 342.1 to 360.3 mV (79.4 min beside CI; signoff/pending,
long-retention-corners). On the generator before f0b36dc (5e2457d) every corner read every bit
right: ff_hot 296.1 to 330.1 mV (floor 260), sf_hot 339.8 to 380.0 (330), ss_cold 242.8 to 306.6
(256.7), tt 234.5 to 299.3 (240), fs_hot 332.6 to 360.9 mV (293.3).

![The rail through a 2 ms sleep at tt](doc/img/retention_tt.png)

The generator alone with the array's load through a 2 ms sleep at tt, trimmed code and codes 0
and 15 (schematic, `retention --corner tt` at b6197a8, the generator before f0b36dc; plotted by scripts/plot_retention.py).

![VRET through the pattern bench at tt](doc/img/pattern_tt.png)

The rail through the pattern bench at tt (schematic, `pattern --corner tt --samples 0` at
02d2edc, the generator before fe22476; plotted by scripts/plot_pattern.py): each sleep's boosted entry lands on (code + 4) VDD / 30 without going
under one step below it, and the rail returns to VDD at each wake. Grey: the last 10 us of each
sleep, where pattern_rail is judged.

## Sign-off

The project needs `signoff`, the tested sign-off command installed on the design machines
(`signoff help`). It runs every bench of signoff/sram16x16.toml at the corners of the
specification, which is the locked limits file signoff/sram16x16.limits.toml, and judges each
figure. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, the list of figures not yet met and parts not
yet built, which CI prints.

## Set-up and use

On a fresh machine with the kit, ngspice, Yosys and signoff installed:

    python3 -m pip install -r requirements.txt && make        # build from source, then signoff run
    python3 -m pip install -r requirements.txt && make test   # the project's own tests

`.ci/run` does both, with the checks that CI adds (generated files current, pending list
printed).

## Departures from the architecture

- CI runs seven whole-macro runs at once, not the architecture's six at about 3.3 GB: with every
  gate's sizes fixed a macro run keeps 3.11 GiB, and seven left 1.24 GiB free here
  (scripts/jobs.sh; "CI time of sram16x16", The CI run of 7277050 and the operating points).

- The cell's n-well (VNW) is on VRET, not VDD: with the well on VDD the pull-ups held no hold
  margin at the retention rail (the cell's design notes).
- The generator's output stage is class A in current mode: the header and the capped pull-down
  are unit mirrors (7 and 5) of the input pair's two branches, with no integrating node and no
  level shift; the header is off in active mode, where the bypass holds the rail
  (signoff/pending: header-active). Without an integrator the array's load and the mirrors'
  errors leave a standing offset of up to 0.96 step (fs_hot, code 0, retention_rail; the
  generator's design notes; the design review of the current-mode architecture). At 1.3 V,
  where a step is 43.3 mV, code 0 may sit only 0.62 step over its tap for the 200 mV limit: it
  reads 198.5 mV at ss, 1.3 V, 0 C, and 207.4 mV at the crossing sf, 1.3 V, 0 C
  (signoff/pending: ladder-sf-cold).
- The sequencer's RET reaches each thing it must stop through kit gates placed by hand
  (RDQ and WRQ through an inverter, a NAND4 and an inverter, the mode register through A21O and
  O21AI), and the trim register loads through a kit clock gate whose enable is a NOR2 of RET
  and RDY. In its own benches (seq_timing, seq_standby_clk) its kit cells are simulated from
  their extracted layouts (the whole-macro benches use the kit's plain netlists: signoff/pending
  seq-junction-areas, and the sequencer's share of the clocked standby is taken on the extracted
  cells alone);
  at ss, 1.1 V, 0 C they take about 1 ns a stage, so EN, WE and RET need 6 ns of setup, not the 3 ns of A and D (the
  periphery's design notes).

## Datasheet

Figures below are design values of the schematic; each measured figure is in the results table
with its run.

| item | value |
|---|---|
| organisation | 16 words of 16 bits, one word a row, no column multiplexer |
| supply, temperature | VDD 1.1 to 1.3 V, 0 to 70 C |
| access | a rising CLK edge with EN = 1 and RDY = 1 starts one self-timed access (WE = 1 write, WE = 0 read); the access ends at the falling edge; benched at 10 MHz, 50% duty |
| input setup and hold | A, D and TRIM set up 3 ns before CLK rises, EN, WE and RET 6 ns; A, D, EN, WE and RET held 3 ns after it, TRIM 6 ns. seq_timing places every sequencer input at these figures at the pins (each input holding its value only from its setup to its hold) and seq_timing_margin at each 1 ns shorter: every check holds at all five corners (schematic, the sequencer's kit cells from their extracted layouts; runs named in the results table). A and D are benched at exactly their figures (column, periph_access, the macro benches). At ss, 1.1 V, 0 C WE reaches RDQ 2.8 ns after its pin, the gated clock follows CLK by 1.9 ns and the trim register's clock by 4.4 ns |
| clock pin | drive it as a clock-tree leaf (the benches use sky130_fd_sc_hd__clkbuf_16); a sky130_fd_sc_hd__buf_2 is too slow at ss, 1.1 V, 0 C |
| read data | Q valid at most the read access time after CLK rises, held until the next read while RDY = 1, driven low while RDY = 0 |
| minimum clock-high time | the SAE delay plus the sense amplifier's decision at ss, 1.1 V, 0 C: see t_sae_ns and t_access_ns of the read bench |
| VREF | VDD - 0.35 V to VDD - 0.25 V, from a source of at most 20 kOhm; decoupled on chip by 3 pF (the sense amplifiers read wrong at ff_hot with VREF at VDD - 0.15 V) |
| retention entry | RET = 1 at a CLK rising edge while RDY = 1; RET wins over an access at the same edge; then 24 clocks of boosted entry; the clock through entry and wake runs at most 2 MHz, so the boost lasts at least 12 us. The clock runs through entry: entry ends at the 24th rising edge after the entry edge, which the host counts (RDY stays 0 throughout). A clock stopped earlier keeps the boosted bias for as long as it stays stopped: the generator draws 0.75 uA (ss_cold), 1.56 uA (tt), 0.99 uA (sf_hot), 1.23 uA (fs_hot) and 2.50 uA (ff_hot) meanwhile, and every bit is kept (entry_stop at cba9dfa: a 200 us stop after the entry edge and two clocks, schematic) |
| wake | RET = 0 at a CLK rising edge in retention; RDY rises 8 clocks later (4 with the rows clamped, 4 free) |
| reset | RST_N low (asynchronous) enters the clamped wake: VDDP and the rail rise with every row clamped, RDY follows 8 clocks after RST_N rises; the trim register resets to 15; RST_N rises once VDD is within 1.1 to 1.3 V, or at half the supply only on a ramp as slow as the one benched, 10 ms (the tap: settle_ramp at every corner; the whole macro: powerup_slow at ss_cold, RST_N at 5 ms of a 10 ms ramp, every bit right); released at half the supply of a 10 us ramp at ss, 1.1 V, 0 C, the sequencer is not reset and RDY does not follow 8 clocks later (fails; signoff/pending: reset-fast-ramp) |
| trim | TRIM[3:0] is loaded at CLK rising only while RDY = 1 and RET = 0 (a sleep runs at the code loaded before its entry edge); rail (code + 4) VDD / 30 in retention; no settling wait: the tap follows the trim register by charge within about 0.2 us (retgen's tap hold), so RET may rise at the edge after the one that loads TRIM, after a power-up too (settle_trim, settle_ramp) |
| retention | between accesses the clock may stop, high or low; in retention (after the 24th boosted clock, up to the wake edge) it may stop, high or low, or run at up to 10 MHz, and only the sequencer's clock gate sees it; every input but CLK (A, D, EN, WE, RET, TRIM) is held still there (RET moves only for the wake edge, or while the clock is stopped), and the standby figures assume it; with CLK at 10 MHz standby at ff_hot is 131.3 nA with the sequencer's cells' junction areas (76.05 nA on their plain netlists) against 14.2 nA with it stopped (the results table, standby_clocked and standby_clocked_seq) |
