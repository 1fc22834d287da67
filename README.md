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
layout or from the model (neither exists yet). Each comes from a `signoff sim` of
signoff/sram16x16.toml on 2026-12-25; "run" gives its bench, corner and samples. The pattern,
read, standby, active, sa and ladder figures were made at commit 02d2edc (the benches' present
step bounds, Q loads and start states); snm, wm, loop and startup at the commit that added this
table's first version, and their benches and cells have not changed since. The last CI run
(`.ci/run`, a whole `signoff run`) judges them all again; what it does not meet stands in
signoff/pending.

| row | figure | limit | corner | value | run | state |
|---|---|---|---|---|---|---|
| pattern_typical | pattern.errors | 0 | tt | 0 (rail_err_steps 0.58, rail minimum 275 mV against a floor of 240 mV, trim_moves 0) | `pattern --corner tt --samples 0`, 47 min wall on a machine running eight jobs | met |
| pattern | pattern.errors | 0 | every corner | 0 at tt, ff_hot, sf_hot and fs_hot; 16 at ss_cold (row 5: RET at its 3 ns setup did not stop the write at the entry edge; trim_moves 1) | `pattern --corner C --samples 0`, 42 to 51 min wall a corner, five at once | missed at ss_cold |
| pattern_rail | pattern.rail_err_steps | at most 1 | every corner | tt 0.58, ff_hot 0.73, sf_hot 0.77, fs_hot 0.75, ss_cold 0.39 | as above | met |
| read_access | read.t_access_ns | at most 20 | ss_cold, 0 and 70 C | 9.58 (0 C), 6.49 (70 C) | `read --corner ss_cold`, 6 min wall | met |
| hold_snm | snm.hold_snm_mv | at least 30, 30 samples | every corner | worst 59.0 (sf_hot); tt 74.5, ss_cold 71.1, ff_hot 83.8, fs_hot 70.9 | `snm`, 30 samples a corner (fs_hot: all 30 in the CI run of 449cf0f) | met |
| write_margin | wm.wtv_mv | at least 150, 30 samples | ss_cold, 0 and 70 C | worst 300.4 (70 C, sample 2) | `wm -j 3`, 60 runs | met |
| standby_current | standby.i_standby_na | at most 150 | ff_hot | 4.0 nA (array 0.23, generator 9.1, sequencer -1.8, header -1.9, decoder -1.1 nA: parts still settling; see signoff/pending, standby-parts) | `standby --corner ff_hot`, 16 min wall | met, figure not trusted yet |
| average_current | active.i_avg_ua | at most 0.5 | tt | 0.175 uA (idle 9.9 nA, 1.50 pC a write, 1.79 pC a read) | `active`, 9 min wall | met |
| ladder_lowest | ladder.lowest_mv | at most 200 | every corner | ss_cold 178.1, tt 193.3, ff_hot 198.9, sf_hot 178.5, fs_hot 131.6 | `ladder`, all five corners, 32 min wall | met |
| ladder_step_min | ladder.step_min_mv | at least 30 | every corner | -157.1 (tt); codes 8 to 15 do not settle and come out lost or out of order (7.0 mV from code 7 to 8 at ss_cold); codes 0 to 7 step 33 to 43 mV | as above | missed |
| ladder_step_max | ladder.step_max_mv | at most 50 | every corner | 773.4 (ff_hot); 673.8 fs_hot, 343.3 tt, 46.4 ss_cold, 39.7 sf_hot | as above | missed |
| generator_phase_margin | loop.pm_deg | at least 45 | every corner | ss_cold 13.3 (code 15, boosted); tt 51.0, ff_hot 70.0, sf_hot 61.3, fs_hot 85.3 | `loop startup -j 1` | missed at ss_cold |
| generator_startup | startup.t_settle_us | at most 10 | every corner | tt 2.68, ss_cold 4.08, fs_hot 3.07; ff_hot and sf_hot never settle (160 us printed: rail 255 mV against 303 mV at ff_hot; at sf_hot the reference stays off) | `loop startup -j 1` | missed at ff_hot and sf_hot |
| sense_mismatch | sa.errors | 0, 30 samples | every corner | 0 in all 150 samples; least margin 255.5 mV (ff_hot), VREF kick at most 9.2 mV (ff_hot) | `sa -j 2`, 150 runs, 65 min wall beside other runs | met |
| standby_typical_37c (stretch) | standby.i_standby_na | at most 20 | tt, 37 C | 36.0 nA (sequencer 22.1 nA) | `standby --corner tt --at temp=37 --samples 0`, 12 min wall | missed (stretch, gates nothing) |
| generator_quiescent (stretch) | standby.i_gen_na | at most 5 | tt, 37 C | 6.6 nA (9.1 nA at ff_hot, 70 C) | as above | missed (stretch, gates nothing) |
| model_standby_agreement | model.standby_err_pct | at most 20 | every corner | no model yet | | not built |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | tt | no bench yet | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | flow.* | 0, 0 ns, 0 ns, 5% | tt | no flow script yet | | not built |

![VRET through the pattern bench at tt](doc/img/pattern_tt.png)

The rail through the pattern bench at tt (schematic, the pattern run above; plotted by
scripts/plot_pattern.py): each sleep's boosted entry lands on (code + 4) VDD / 30 without going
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

- The cell's n-well (VNW) is on VRET, not VDD: with the well on VDD the pull-ups held no hold
  margin at the retention rail (the cell's design notes).
- The generator drives its header's gate in current mode from the OTA's diode loads; there is
  no level shift, and the header is off in active mode, where the bypass holds the rail
  (signoff/pending: header-active).

## Datasheet

Figures below are design values of the schematic; each measured figure is in the results table
with its run.

| item | value |
|---|---|
| organisation | 16 words of 16 bits, one word a row, no column multiplexer |
| supply, temperature | VDD 1.1 to 1.3 V, 0 to 70 C |
| access | a rising CLK edge with EN = 1 and RDY = 1 starts one self-timed access (WE = 1 write, WE = 0 read); the access ends at the falling edge; benched at 10 MHz, 50% duty |
| input setup and hold | A, D, EN, WE, RET set up 3 ns before CLK rises; A and D held 3 ns after it (benched at exactly these limits) |
| clock pin | drive it as a clock-tree leaf (the benches use sky130_fd_sc_hd__clkbuf_16); a sky130_fd_sc_hd__buf_2 is too slow at ss, 1.1 V, 0 C |
| read data | Q valid at most the read access time after CLK rises, held until the next read while RDY = 1, driven low while RDY = 0 |
| minimum clock-high time | the SAE delay plus the sense amplifier's decision at ss, 1.1 V, 0 C: see t_sae_ns and t_access_ns of the read bench |
| VREF | VDD - 0.35 V to VDD - 0.25 V, from a source of at most 20 kOhm; decoupled on chip by 3 pF (the sense amplifiers read wrong at ff_hot with VREF at VDD - 0.15 V) |
| retention entry | RET = 1 at a CLK rising edge while RDY = 1; RET wins over an access at the same edge; then 24 clocks of boosted entry; the clock through entry and wake runs at most 2 MHz, so the boost lasts at least 12 us |
| wake | RET = 0 at a CLK rising edge in retention; RDY rises 8 clocks later (4 with the rows clamped, 4 free) |
| reset | RST_N low (asynchronous) enters the clamped wake: VDDP and the rail rise with every row clamped, RDY follows 8 clocks after RST_N rises; the trim register resets to 15 |
| trim | TRIM[3:0] is loaded at CLK rising only while RDY = 1 and RET = 0 (a sleep runs at the code loaded before its entry edge); rail (code + 4) VDD / 30 in retention; wait for the tap to settle after the first clock that loads TRIM after any reset or TRIM change (the settling figure is not measured yet: signoff/pending) |
| retention | the clock may stop, high or low, in retention and between accesses |
