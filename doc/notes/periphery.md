# Periphery: decoder, timing, sense amplifier, header

Blocks: `cells/decoder.spice`, `cells/timing.spice`, `cells/sa.spice`, `cells/pgate.spice`,
`cells/precharge.spice`, `cells/wrdrv.spice`.
Benches: `benches/sa.sp` (the sense_mismatch row), `benches/column.sp` (one column's write,
hold and precharge), `benches/periph_access.sp` (stage delays), `benches/periph_standby.sp`
(the periphery's retention current). Ports are those of
the block interfaces ("Block interfaces of sram16x16").

## Supplies and wells

Every periphery device sits on VDDP behind the pgate header. The pMOS wells of the decoder and
the sense amplifiers are on VDD (always on: no well charge at wake, reverse body bias on the
gated devices in retention); timing has no VDD port, so its wells are on VDDP. Every pin that
stays driven in retention (A0..A3, CLK, RDQ, WRQ, SLEEP, RBL, VREF) reaches only gates: the
address latch input is a clocked inverter, not a transmission gate, so an address pin held high
cannot feed VDDP through a diffusion. SLEEP is a VDD-domain signal: it drives the row lines' and
Q's nMOS clamps, so every row line and Q is driven low, never floating, while VDDP is off.

Diffusion of every periphery device: one finger, 0.29 um beyond the gate, so ad = as = 0.29 W
and pd = ps = 2 (W + 0.29); the internal nodes of series stacks are counted the same
(pessimistic); the header per finger. Each sense-amplifier device is its own instance, so each
has its own mismatch draw. Estimated wire loads: the write driver's internal latch nodes about
0.5 fF each, the row lines' as under Decoder.

## Decoder

- Address latch: clocked-inverter input, static keeper; transparent while
  G = NOR4(CLK, WLEN, RDEN, FEN) = 1. FEN is in the NOR as well as WLEN and RDEN, so the
  footers never move to a new row while a read is still open. Closing is one parallel nMOS
  (CLK); reopening goes through four series pMOS after the last enable falls. Every row driver
  is gated by its enable, so once the enables are low no row line can rise whatever the
  latches do; the reopening order is therefore safe by construction, and the row lines have
  fallen within one driver delay of the enables.
- Predecode: two 2-to-4 (NAND2 + inverter), one NAND2 per row (SELN, 0 on the addressed
  row), three NOR2 drivers per row, WL = !SELN & WLEN, RWL = !SELN & RDEN,
  FOOT = !SELN & FEN, with the enable (late) on the pMOS next to the output. An enable reaches
  a row line through two stages: its enable inverter (one per enable, into 16 NOR2 inputs)
  and the row's NOR2. Every row line has an nMOS clamp to VSS with gate SLEEP.
- Loads per row from tile4x4 (four tiles a row): WL 32 access gates + 8.8 fF, RWL 16 lvt gates
  + 8.8 fF, FOOT four row footers (4 x 1.5 um each, 24 um of gate) + 8.8 fF. FOOT's pMOS is
  3 um in series, WL and RWL 2 um.
- Enable inverters 4/4 um (WL, RWL) and 5/5 um (FOOT), fan-out about 5 into 16 driver inputs.

## Timing

- RDQ and WRQ (settled by the sequencer before CLK rises) go into latches transparent while
  CLK is low, so they are captured at CLK rising and may change about 1 ns after it; SLEEP
  clears both through a NOR in the loop, so a reset or a wake never finds an enable high.
  RGO = CLK & RQ, WGO = CLK & WQ: the access lasts while CLK is high.
- Write: PCW_N = WGO | D2, WEN = D1, WLEN = WGO & D2, D1 = R(WGO), D2 = R(D1).
- Read: FEN = RGO, RDEN = FEN & RGO (so RDEN follows FEN), PCR_N = RGO | E1 with E1 = R(RGO),
  SAE = RGO & S, S = RDEN through the plain delay.
- R, the replica: enable driver, the decoder enable inverter's input load and a quarter-scale
  copy of that inverter with a quarter of its load, a full row driver NOR2 with a word line's
  load (one 13.44 um nMOS gate for the 32 access gates, 8.8 fF wire), and a restoring inverter.
  It is slower than the real path from an enable to a row line by that inverter, so each step
  starts only once the row line before it has moved (the order is in the block interfaces,
  The access).
- SAE delay: eight minimum inverters, each with a 1 x 0.8 um nMOS gate load.
- CLKB (the qualifier latches' nMOS clock): inverter skewed 1.26/0.42 um so that it falls
  early in a slow CLK rise.
- SAE driver: NAND2 4/4 um and inverter 8/16 um for about 200 fF (16 tails, 64 reset pMOS,
  32 neutraliser channels); a 3/6 um driver gave a 2 ns edge at ss_cold (see failures).

## Sequencer: RET against CLK

rtl/seq.sv, synthesised to the kit's hd cells. Two netlists are written from it (make seq):
seq_rc, whose cells come from the kit's own layouts, extracted by Magic (scripts/extract_hd.tcl:
junction areas and the cell's own wiring capacitance), with the Liberty's default wire load on
every net (v2spice), for the sequencer's own benches seq_timing and seq_standby_clk; and seq, on the kit's plain
netlists, for the whole-macro benches, where seq_rc made a run about twice as long
(signoff/pending: seq-junction-areas). At ss, 1.1 V, 0 C those cells (seq_rc) are slow: about 1 ns a stage, 2.6 ns through a NOR3's rising
output (three high-threshold pMOS in series), a flip-flop several ns from CLK to Q. RET must win
at the entry edge over three things that close at CLK rising: timing's RDQ/WRQ latches, the
mode register (RDY must fall) and the trim register (it must keep its code). So RET reaches
each of them through kit gates placed by hand in the RTL (Yosys reads the Liberty as black
boxes and keeps them):
- RDQ = !NAND4(!RET, !WE, EN, RDY) and WRQ = !NAND4(!RET, WE, EN, RDY): an inverter, a NAND4
  (the inverted inputs, last to arrive, next to its output; RDY, which keeps still, next to
  ground) and a 2x inverter. No series pMOS stack lies on the path that raises a qualifier.
  WE at its pin to RDQ takes 2.8 ns at ss_cold, 0.86 ns at tt (seq_timing).
- The mode register's D pins: A21O(RDY, RET, nx) for SLEEP, OFF and BOOST and
  O21AI(RET, !RDY, !nx) for RDY, where nx is the synthesised next mode of every mode but
  ACTIVE (0000 in ACTIVE). The RTL with these gates and the trim register's next state still
  as gates (e22ec44) was proven equivalent to the RTL before it (Yosys equiv_simple and
  equiv_induct, 5 steps, behavioural stand-ins for the placed cells, asynchronous reset made
  synchronous on both sides); the clock gates and the qualifiers' NAND4s that came later were
  not part of that proof, and seq_timing and pattern check them.
- The trim register: a kit clock gate (dlclkp_1, latch transparent while its clock is low, as
  timing's qualifier latches) on GCLK (below) with enable NOR2(RET, !RDY); TRIM goes to D
  straight, so a TRIM that changes with RET races nothing at the D pins.

The sequencer's clock is gated in retention [RV-8]. A kit clock gate, u_gcg (dlclkp_4: a latch
transparent while CLK is low, closed at CLK rising, and an AND), makes GCLK from CLK; the mode
register, the counter and the trim register's clock gate u_tcg run on GCLK. Its enable is one kit
gate from RET, ren = NAND2(RETENTION, RET), with RETENTION = OFF & !BOOST decoded from the
mode register (still in retention) and RET on the input next to the output: 1 in every mode
but RETENTION, where GCLK is CLK one cell late, and 0 in RETENTION while RET = 1, where GCLK
stays low and a running clock toggles only u_gcg's own clock input. RET = 0 set up before an
edge raises ren through one pMOS, the latch passes it while CLK is low, and that edge reaches
the registers. Their next mode in RETENTION is WAKE_CLAMP whatever RET is, since they see an
edge there only once the gate has taken RET = 0: one latch decides the wake, and no
synthesised path from RET races it. RST_N resets the registers without a clock and leaves
RETENTION, which reopens the gate at the next low phase of CLK (in a gate-level Icarus run of
build/seq/seq_gates.v on the kit's functional models, outside the project's benches, a reset in
retention with CLK stopped low or high entered WAKE_CLAMP and RDY rose at the eighth edge after
it; the reset test is still pending). The gate is the 4x cell because it drives nine flip-flops
and u_tcg: the 1x cell's edge at ss_cold made GCLK 3.45 ns late and the entry counter miscounted
(the design-failure notes). The latch inside the gate needs about 2.5 ns of setup at ss_cold:
with the clock stopped low in retention, RET rising 3 ns before the next edge (ren falling 2.4
ns before it) did not stop that edge.

The cost is delay from CLK: GCLK comes one clock gate after CLK and the trim register's clock
two, so RET (at the mode register's D pins and the trim load enable) and TRIM (at the trim
register's D pins) must be held past CLK rising by about those delays. In seq_timing GCLK follows
CLK at its pin by 1.92, 0.60, 0.33, 0.83 and 0.85 ns at ss_cold, tt, ff_hot, sf_hot and fs_hot,
the trim register's clock by 4.37, 1.23, 0.65, 1.71 and 1.70 ns. So the datasheet asks EN, WE and
RET to be set up 6 ns before CLK rises and TRIM 3 ns; EN, WE and RET to be held 3 ns after it and
TRIM 6 ns.

The benches benches/seq_timing.sp and seq_timing_margin.sp (scripts/gen_seq_timing.py) hold the
sequencer with the blocks that its outputs and CLK drive (benches/seq_loads.spice: timing,
decoder, 16 write drivers and precharge, pgate, the generator's and sense amplifiers' gates),
every input through a buf_2 and CLK through a clkbuf_16, and place every input at its setup and
hold at the pins (the buffers' delays measured first): an input holds its value only from its
setup to its hold and the complement outside. They check six accesses and trim loads (reads and
writes after each other, one edge with no access, a repeated code that is the trim hold's
test), the entry edge with an access presented, the 24 counted clocks, five edges at 10 MHz in
retention, a stopped clock with RET falling and rising again before the next edge, the wake
and two accesses after it. seq_timing runs at the datasheet's figures, seq_timing_margin with
each 1 ns shorter. benches/retpath.sp (RET's least setup by bisection, outside CI) ran on the
kit's plain netlists before the cells carried their junction areas; its figures in the tables
below are of that netlist.

A clock left running in retention toggles only u_gcg's clock input and the cells that CLK
reaches before it, yet at ff, 1.3 V, 70 C that costs more than everything else in standby.
benches/seq_standby_clk.sp runs the sequencer on both netlists side by side from the same
sources, each with its own buffers and the loads of seq_loads.spice, through the wake, the
counted entry and then 10 MHz with RET held 1, the other inputs at standby_clk's levels and
then at their complements (the change in retention is the bench's, to take both levels in one
run; the datasheet has the host hold them still). At ff_hot (0953045): 106.07 nA on seq_rc and
50.83 nA on seq, the same at either level (106.06 and 50.82 nA), against 0.94 nA with the clock
stopped in standby_clk. The junction areas and the wire loads double the charge a clock moves;
the held levels no longer matter, since in retention the NAND4 qualifiers and the clock gate's
enable are fixed by RETENTION and RET alone. The plain figure agrees with standby_clk's share
(51.37 nA) within 1.1%, so the macro's figure with the extracted sequencer is standby_clk's
76.05 nA plus the 55.24 nA difference: 131.3 nA against 150. Row standby_clocked_seq holds the
extracted sequencer to 125 nA, what the limit leaves after the rest of the macro (24.7 nA).

## Sense amplifier

StrongARM with an nfet_01v8_lvt input pair (2.0/0.15), a 2 um tail, 1 um cross-coupled nMOS,
0.84 um cross-coupled pMOS, 0.42 um reset pMOS on ON, OP, P, PB; a kickback neutraliser on
each input (a 2.0/0.15 lvt device with its gate on RBL or VREF and source and drain on SAE,
whose channel empties as SAE rises while the input device's fills); a NAND/AOI21 SR latch
(SLEEP forces QI = 0 without a ratioed fight); Q = !QIB through a 1.0/0.5 um inverter; nMOS
clamp on Q with gate SLEEP.

It compares the single-ended read bitline RBL with the shared VREF while SAE is high; Q = 1
when RBL > VREF (a stored 1 leaves RBL at its precharge level). The SR latch holds Q from one
read to the next; while SLEEP = 1 the clamp drives Q low, never floating, with VDDP off. RBL,
VREF and SLEEP reach gates only.

Datasheet figures:
- VREF range: VDD - 0.35 V to VDD - 0.25 V (was VDD - 0.35 V to VDD - 0.15 V; the upper end
  failed at ff_hot, see failures).
- Largest VREF source impedance: 20 kOhm (the sa bench uses res_high_po_0p35, l = 17.5 um).
  With pgate's 3 pF, VREF recovers from a read's kickback with a 60 ns time constant.
- Shortest clock-high time: SAE at most 9.3 ns and SAE to Q at most 3.7 ns from CLK at
  ss_cold in the runs below, so 15 ns, the sa bench's clock-high phase.

## Write driver and precharge

- wrdrv: data latch transparent while G = NOR(CLK, WEN) = 1, so it closes at CLK rising and
  reopens only after WEN has fallen at the end of the write: data changed at CLK falling never
  reaches an open row. Clocked-inverter input (the D pin, driven in retention while VDDP is off,
  reaches gates only); a weak clocked keeper; two series 1 um nMOS per bitline with WEN next to
  the bitline: while WEN = 1 one stack pulls BL low for a 0 or BLB low for a 1 and the other
  bitline stays precharged; while WEN = 0 both bitlines float. The NOR is skewed (1.26 um nMOS
  on CLK, 0.42 um series pMOS) so that G falls early in CLK's rise, and the input's pull-up has
  a third series pMOS on CLK itself; CLK now loads each column with 2.52 um of gate (was 1.26
  um).
- precharge: 0.84 um pMOS on BL, BLB and RBL, 0.42 um equaliser; unchanged, the column bench
  restores every bitline well inside the 50 ns clock-low phase of 10 MHz.

## Run time of the sense bench (the CI budget)

The CI budget gives the 360 short mismatch runs 5 minutes on 8 cores: 2400 core-seconds, 6.7 s
a run, 1000 core-seconds for the 150 sa runs. Measured (one ngspice a run, machine shared):
- SKY130's models take about 10 s to parse in every run; no bench of one sample a run can
  get under that (rusage at the start of .control).
- First bench (56 ns, alterparam and reset between the two VREF ends, 16 whole flip-flops,
  100 ps step): 46 s of CPU a sample at tt alone; 11 samples at ss_cold took 12 minutes of
  wall time (stopped there). About 7500 core-seconds for 150: 7.5 times its share.
- Shortened without dropping a condition: the VREF end changed by `alter` on its source
  (no circuit reload), KLU, the clock-low and lead-in phases cut (46.6 ns simulated), and
  Q loaded by the flip-flop's input stage (the two devices that D reaches in the kit's
  netlist) instead of the whole cell: 33 s of CPU a sample at tt, same figures on the same
  draws as the first bench (tt, samples 1 and 2). A coarser print step with
  `linearize` was tried and gave wrong decisions; it was dropped.
- The 100 ps step was then found not to resolve the latch at ff_hot (11 wrong decisions in a
  sample at 100 ps, 1 at 20 ps; a column that failed at 100 ps decided right at 10 ps). At
  20 ps a sample takes about 80 s of CPU at ff_hot alone and 100 to 120 s of wall time on the
  shared machine: about 15 times the share. Open: try 50 ps against 20 ps on the failing
  draws before trading accuracy for time.
- Done: the bench now sets chgtol 1e-16 (as the macro benches do, so that the truncation error
  sees the latch's nodes) with a 50 ps bound. At 02d2edc all 150 draws read right at every
  corner, with the same ranges of margin, kickback and decision time as the 20 ps runs of the
  same draws at ss_cold (margin 261.4 to 277.0 mV against 261.0 to 270.5, kick 4.08 to 4.38 mV
  against 4.26 to 4.39), in about half the time. A 200 ps bound decided right too, but read
  the kick and the margin, which are taken at time points, too coarsely (kick 3.1 mV).

## pgate

Header pfet_01v8_hvt from VDD to VDDP, on while PG_N = 0; in retention PG_N = 1 and VDDP floats
down to where the header's off current equals the periphery's leakage. Its width is set by the
access's peak, the bitline restore (16 columns' BL or BLB and RBL back to VDD at the end of an
access): VDDP dropped 15 mV at most through a write and a read (periph_access, tt and
ss_cold). PG_N sees about 1 pF of gate, a mode change, not an access. 80 fingers of 5 um
(400 um). Measured on the device (build-time check at ss_cold and ff_hot, a single 10 um
device): on resistance 36 kOhm um at ss, 1.1 V, 0 C with
50 mV across it; off current 0.9 pA/um at ff, 1.3 V, 70 C. 400 um: about 90 Ohm on, 0.36 nA
off, well inside the periphery's 10 nA standby share. VREF decoupling: three 22 x 22 um MIM
plates, 3 pF.

## Corner crossings

The specification's corners pair slow with cold and fast with hot; its ranges (1.1 to 1.3 V,
0 to 70 C) also allow the crossings that `make crossings` (scripts/crossings.py, outside CI)
runs: ss 1.1 V 70 C (passives high), ff 1.1 V 0 C and ff 1.3 V 0 C (passives low), sf and fs
at 1.1 V 0 C, and typical transistors at 1.2 V 27 C with the passives high and low. Each
block's shortest bench runs once on nominal devices (`--samples 0`); each crossing retains at
its process's trim code. Run at e6a7d76 (these benches and their cells are unchanged since),
`signoff sim build/crossings/crossings.toml sa column periph_access periph_standby snm wm
--corner <the seven> --samples 0 -j 1`, 1443 s wall for the 42 runs on one thread, load
average 6.4 before and 10.1 after. Schematic. The generator's benches (loop, startup) are in
the script's list and were not run: the generator is being redesigned. The sequencer's retpath
was added to the list after that run and was run apart (rows below).

| bench | crossing | result |
|---|---|---|
| sa | all seven | errors 0 everywhere; margin 258 to 269 mV; kickback 4.2 (fs 1.1 V 0 C) to 7.4 mV (tt, passives low); CLK to SAE at most 7.62 ns and SAE to Q at most 2.87 ns (sf 1.1 V 0 C), inside the 15 ns clock-high phase |
| column | sf 1.1 V 0 C | **fails: errors 2**, t_write 36.75 ns, t_precharge 11.9 ns, t_hold 0.05 ns (see the failures) |
| column | the other six | errors 0; t_write 0.45 to 1.25 ns; t_precharge 3.2 to 8.0 ns; t_hold 0.35 to 2.5 ns |
| periph_access | all seven | every stage delay positive and in order; slowest sf 1.1 V 0 C: CLK to WL 9.50, CLK to RWL 5.84, CLK to SAE 8.44 ns; VDDP drop at most 44.0 mV (ff 1.1 V 0 C) |
| periph_standby | all seven | i_periph 0.41 to 0.56 nA, VDDP 51.1 to 51.8 mV at 1 us; not a trusted figure: the bench takes the current from a trapezoidal 1 us transient, with VDDP still moving from its 50 mV start and no settling shown |
| retpath | sf 1.1 V 0 C | **fails at 3 ns** (write and read): the access is stopped, but the trim register's gated clock pulses (TQ takes 10) and RDY stays 1; least RET setup 3.63 ns (write and read), margin -0.63 ns; RET source to pin 1.19, RET pin to WRQ 0.44, to the clock gate's enable 0.43 ns; WRQ to CLKB 2.55 ns, the enable to CLK at its pin 2.17 ns (08ad568, `signoff sim build/crossings/crossings.toml retpath --corner sf_1v1_0c --samples 0`, 5 min 35 s wall, load 7.2; see the failures) |
| retpath | ss 1.1 V 70 C, ff 1.1 V 0 C, ff 1.3 V 0 C, fs 1.1 V 0 C, tt with passives high, tt with passives low | 3 ns holds (write and read); least RET setup 1.22, 0.66, 0.38, 0.75, 0.56 and 0.56 ns (08ad568, `signoff sim build/crossings/crossings.toml retpath --corner <these six> --samples 0 -j 1`, 35 min 20 s wall for the six, load 6.5 at the start) |
| snm | all seven | hold SNM (nominal, one step under the code) least 56.4 mV at sf 1.1 V 0 C (VRET 339 mV), then 81.3 (ff 1.1 V 0 C), 96.1 (tt), 102.4, 106.3, 110.4 mV: above the 30 mV limit |
| wm | all seven | write-trip voltage least 259.5 mV at fs 1.1 V 0 C, then 341.8 (ss 1.1 V 70 C), 418 to 541 mV: above the 150 mV limit |

With the passives high and low, column, periph_access, periph_standby, snm and wm give the
same figures to every digit printed: their wire loads are plain capacitors, not the kit's
passives. Only sa moves (kickback 5.8 against 7.4 mV, RWL to RBL 0.52 against 0.50 ns): its
VREF source is a kit poly resistor and pgate's decoupling a kit MIM capacitor.

## Figures

All from the schematic (estimated wire loads), with the cells as they now stand unless said.
Commands are `signoff sim CONFIG BENCH --corner C [--samples N] -j 1` with CONFIG a copy of
signoff/sram16x16.toml plus the periphery's benches; wall times are on the shared 8-core
machine with two periphery runs and others' runs beside them.

| bench | corner | samples | figures | wall |
|---|---|---|---|---|
| sa | ss_cold | 1..12 | errors 0; kickback 4.8..4.9 mV; margin 167..175 mV; swing 1072..1083 mV; CLK to SAE 8.0..9.3 ns; SAE to Q 3.0..3.7 ns; RWL to RBL 1.4..1.7 ns (VREF ends VDD - 0.15 and - 0.35 V) | 1270 s |
| sa | ff_hot | 1..8 | errors 0; kickback 8.7..9.4 mV; margin 257..259 mV; swing 1219..1242 mV; CLK to SAE 2.0..2.1 ns; SAE to Q 0.62..0.66 ns | 738 s |
| sa | tt | 1..3 | errors 0; kickback 6.3..6.6 mV; margin 260..262 mV; swing 1151..1154 mV; CLK to SAE 3.3..3.4 ns; SAE to Q 1.1 ns | about 5 min |
| sa | fs_hot | 1..4 | errors 0; kickback 5.2..5.5 mV; margin 263..265 mV; swing 941..1038 mV; CLK to SAE 4.1..4.6 ns; SAE to Q 1.6..2.2 ns | about 7 min |
| periph_access | ss_cold | nominal | CLK to PCW_N 4.18, PCW_N to WEN 2.66, WEN to WLEN 2.06, CLK to WL 10.6; WL falling to WEN falling 1.97, WEN to PCW_N 3.61; CLK to FEN 3.44, FEN to RDEN 1.43, RDEN to RWL 1.15, RDEN to SAE 4.84, CLK to RWL 6.01, CLK to SAE 9.71, RWL falling to PCR_N 2.86 ns; VDDP drop 16.6 mV | 102 s |
| column | tt | nominal | errors 0; t_write 1.0 ns; t_precharge 4.8 ns; t_hold 0.30 ns (timing before its SAE driver and CLK inverter changed, 100 ps step) | 34 s |
| column | ss_cold | nominal | errors 0; t_write 2.0 ns; t_precharge 12.7 ns; t_hold 0.43 ns | 84 s |
| column | ff_hot | nominal | errors 0; t_write 0.35 ns; t_precharge 2.9 ns; t_hold 0.65 ns | 84 s |
| retpath | ss_cold | nominal | the sequencer before the change (RTL of 7d3abbf; uncommitted bench): at RET setup 3 ns the write went through, TQ took 15 and RDY stayed 1 (write), TQ 15 and RDY 1 (read); least setup 6.13 ns (write and read), margin -3.13 ns; RET source to pin 0.80, RET pin to WRQ 2.35, to RDQ 1.61 ns; CLK source to pin 0.88, CLK pin to CLKB 0.43 ns | 6 min 8 s, load 6.7 |
| retpath | ss_cold | nominal | 08ad568: at 3 ns every check holds (write and read); least setup 2.06 ns (write and read; at 1.97 ns the gated clock pulsed, TQ took 10 and RDY stayed 1), margin 0.94 ns; RET source to pin 1.15, RET pin to WRQ 0.65, to RDQ 0.65, to the clock gate's enable 0.64 ns; WRQ and RDQ to CLKB 2.49 ns, the enable to CLK at its pin 2.11 ns; CLK source to pin 0.90, CLK pin to CLKB 0.38 ns. At 2.06 ns the gated clock rose to 0.25 V (a runt; TQ held) | 5 min 37 s, load 9.7 |
| retpath | ff_hot | nominal | 08ad568: at 3 ns every check holds (write and read); least setup 0.375 ns (write and read), margin 2.63 ns; RET source to pin 0.21, RET pin to WRQ 0.08, to the clock gate's enable 0.07 ns; WRQ to CLKB 2.97 ns, the enable to CLK at its pin 2.91 ns; CLK source to pin 0.20, CLK pin to CLKB 0.07 ns | 5 min 33 s, load 9.1 |
| retpath | tt | nominal | 08ad568: at 3 ns every check holds (write and read); least setup 0.56 ns (write and read), margin 2.44 ns; RET source to pin 0.36, RET pin to WRQ and RDQ 0.17, to the clock gate's enable 0.17 ns; WRQ to CLKB 2.90 ns, the enable to CLK at its pin 2.79 ns; CLK source to pin 0.32, CLK pin to CLKB 0.12 ns | 6 min 18 s, load 9.4 |
| retpath | sf_hot | nominal | 08ad568: at 3 ns every check holds (write and read); least setup 1.22 ns (write and read), margin 1.78 ns; RET source to pin 0.52, RET pin to WRQ and RDQ 0.14, to the clock gate's enable 0.14 ns; WRQ to CLKB 2.82 ns, the enable to CLK at its pin 2.76 ns; CLK source to pin 0.41, CLK pin to CLKB 0.07 ns | 5 min 9 s, load 7.3 |
| retpath | fs_hot | nominal | 08ad568: at 3 ns every check holds (write and read); least setup 0.56 ns (write and read), margin 2.44 ns; RET source to pin 0.43, RET pin to WRQ and RDQ 0.20, to the clock gate's enable 0.19 ns; WRQ to CLKB 2.89 ns, the enable to CLK at its pin 2.85 ns; CLK source to pin 0.47, CLK pin to CLKB 0.04 ns | 5 min 13 s, load 5.9 |
| retpath | ss_cold | nominal | 05c31fc (the clock gate, gear; `signoff sim signoff/sram16x16.toml retpath --corner C`, two runs at once): every check holds at 3 ns (entry write and read, wake); least setup 1.875 ns at entry (write and read) and 1.875 ns at the wake, margin 1.125 ns; RET source to pin 1.05, RET pin to WRQ and RDQ 0.63, to the trim enable 0.63 ns, those to CLKB 2.45 and to CLK at its pin 2.14 ns; wake: RET pin falling to ren rising 0.82 ns, ren to CLK at its pin 1.57 ns; CLK pin to GCLK 2.20 ns (2.16 at the wake edge), to the trim register's clock 4.57 ns | 1618 s wall, 1609 s CPU |
| retpath | ff_hot | nominal | 05c31fc: every check holds at 3 ns; least setup 0.375 ns at entry (write and read), at most 0.375 ns at the wake (every setup tried held), margin 2.625 ns; RET pin to WRQ and RDQ 0.074 ns, to CLKB 2.95 ns; RET pin falling to ren 0.11 ns, ren to CLK 2.84 ns; CLK pin to GCLK 0.30 ns, to the trim register's clock 0.57 ns | 1391 s wall, 1390 s CPU |
| retpath | sf_hot | nominal | 05c31fc: every check holds at 3 ns; least setup 0.84375 ns at entry (write and read), 0.75 ns at the wake (at 0.375 ns it woke one clock late), margin 2.16 ns; RET pin to WRQ and RDQ 0.19 ns, to CLKB 2.81 ns; RET pin falling to ren 0.44 ns, ren to CLK 2.38 ns; CLK pin to GCLK 0.88 ns, to the trim register's clock 1.68 ns | 1496 s wall, 1493 s CPU |
| retpath | fs_hot | nominal | 05c31fc: every check holds at 3 ns; least setup 0.5625 ns at entry (write and read), 0.75 ns at the wake (at 0.375 ns it woke one clock late), margin 2.25 ns; RET pin to WRQ and RDQ 0.23 ns, to CLKB 2.92 ns; RET pin falling to ren 0.19 ns, ren to CLK 2.82 ns; CLK pin to GCLK 0.69 ns, to the trim register's clock 1.40 ns | 1546 s wall, 1543 s CPU |
| retpath | tt | nominal | 05c31fc: every check holds at 3 ns; least setup 0.5625 ns at entry (write and read), 0.75 ns at the wake, margin 2.25 ns; RET pin to WRQ and RDQ 0.14 ns, to CLKB 2.89 ns; RET pin falling to ren 0.20 ns, ren to CLK 2.70 ns; CLK pin to GCLK 0.57 ns, to the trim register's clock 1.13 ns | 1443 s wall, 1435 s CPU |
| pattern (whole macro) | ss_cold | nominal | 08ad568: errors 0, trim_moves 0, rail_err_steps 0.67, rail minimum 270.5 mV against a floor of 256.7 mV (the datasheet's 3 ns RET setup, as the bench has it; before the change: errors 16 in row 5, trim_moves 1, in the CI run of 449cf0f) | 49 min 21 s, load 9.3 |

The sa runs used timing before its CLK inverter was skewed (a change to the qualifier
latches' clocking, which the sa bench with RDQ held high does not exercise); column at
ss_cold and ff_hot and periph_access used every cell as it now stands.
Not run with the cells as they now stand: sa at sf_hot, sa at samples 13..30 (ss_cold),
9..30 (ff_hot) and beyond those listed at tt and fs_hot; periph_standby (the wider pair, the
neutralisers and the write driver's extra devices sit on VDDP behind the header); the decoder's
address latches under the same slow CLK edge that broke the write driver's hold (A was held
constant in the column bench).

Before the changes (first bench and first cells, 100 ps step): sa at tt, samples 1..2, errors
0, kickback 5.1..5.2 mV, margin 160..163 mV (read at SAE rising, so without RBL's own kick),
CLK to SAE 3.0..3.1 ns, SAE to Q 1.2 ns, 49 s for both in parallel; sa at ss_cold, samples
1..11 of 30 (stopped), errors 0, kickback 3.5 mV, margin 155..157 mV, CLK to SAE 7.4..8.5 ns,
SAE to Q 4.2..5.2 ns, 12 minutes.

## Design failures met

- sa, ss_cold: with the SAE chain built of L = 0.5 um inverters loaded by 2 x 1 um nMOS gates,
  RDEN to SAE was 13.4 ns at tt (edges so slow that each stage took 1.7 ns); the read bitline
  was fully discharged long before SAE. Fix: minimum-length inverters with small MOS loads
  (1 x 0.8 um): RDEN to SAE 1.7 ns at tt, 4.4 ns at ss_cold.
- sa, ss_cold, VREF = VDD - 0.35 V: 16 errors. The standard-Vt input pair had about 0.1 V of
  overdrive at VREF = 0.75 V; with RBL at 0 the decision took about 7 ns, Q had not turned by
  the end of the clock-high phase, and the SR latch sat half-way. Fix: nfet_01v8_lvt input pair;
  SAE to Q is now 3.1 ns at ss_cold.
- sa, tt and ff_hot: VREF kickback 13 mV (1.5/0.25 standard-Vt pair, then 1.2/0.15 lvt pair,
  on 2 pF) against the 10 mV target. Fix: 1.0/0.15 lvt pair and 3 pF of MIM in pgate: 7.2 mV at
  ff_hot.
- periph_access, tt: CLK to RWL 2.8 ns at tt with RDEN taken one full replica after FEN
  (1.9 ns FEN to RDEN) and 2/2 um decoder enable inverters at fan-out 13. Fix: RDEN = FEN & RGO
  (two gates after FEN) and 4/4 um enable inverters: CLK to RWL 3.5 ns at ss_cold.
- sa bench run time: the first version (three reads, 20 ps step, 16 flip-flops clocked, both
  VREF ends) took about 7 minutes a sample. The step was capped by the .tran step; with a
  0.1 ns print step, two reads and the flip-flops' clocks held low, a sample takes about
  1.2 minutes (two transients).
- sa, tt: 88 mV of RBL kickback. With its precharge off, the read bitline floats (about
  15 fF) when SAE rises; the tail pulls T from about VDD - Vt to 0 and the input device's
  channel takes its charge from RBL: RBL fell 88 mV in every column while VREF, on 3 pF, fell
  5 mV, leaving 78 mV of the 150 mV margin of a 1 at VREF = VDD - 0.15 V (the sa
  deck at tt, nominal devices, RBL and VREF written out around SAE). On another draw of the same bench (whole flip-flops replaced) two of 16 columns
  read a 1 as 0. The margin figure, read at SAE rising, did not show it. Fix: a neutraliser
  on each input (a copy of the input device with source and drain on SAE); RBL's dip 15 mV,
  VREF's 1.1 mV (tt, 1 um devices); the margin figure is now the least over the first 0.5 ns
  after SAE.
- sa, ss_cold, 1 um pair with neutralisers: one sample of two read a 0 late (SAE to Q 6.3 ns
  against 15 ns of clock-high, at VREF = VDD - 0.35 V). Fix: 2 um pair and 2 um neutralisers:
  3.8 ns on the same draw (100 ps step).
- sa, ss_cold, 2 um pair: 3 samples of 30 with wrong reads of 1s at VREF = VDD - 0.15 V (sa
  at ss_cold, 30 samples, 100 ps step). SAE rose in 2 ns under its larger load; the tail turned on while
  the reset pMOS were half on, P (the strongly driven side) fell alone and dragged OP down
  through the cross-coupled nMOS's gate-source capacitance, and the latch resolved from
  nearly equal ON and OP. Fix: SAE driver 8/16 um (timing): sample 16, which failed, reads
  right; samples 1 to 12 read right (20 ps step).
- sa bench, ff_hot: at a 100 ps step, 2, 3 and 11 wrong decisions in samples 1 to 3; at 20 ps sample 3 had 1, and a column that failed at 100 ps decided right at
  10 ps. The step did not resolve a regeneration of about 50 ps. Fix: 20 ps step.
- sa, ff_hot, VREF = VDD - 0.15 V: samples 1 and 2 still read a 1 as 0 in 2 and 1 columns
  with a tail of 2, 1 or 0.5 um (sa at ff_hot, samples
  1 and 2, tail sized by hand, 20 ps step). With RBL at
  1.3 V and VREF at 1.15 V both input devices are far above threshold, P and PB collapse
  within 50 ps and the latch's own mismatch decides. The first design fails there too (sample
  1: 2 errors, margin 64 mV). Fix: the datasheet's VREF range ends at
  VDD - 0.25 V (the macro's benches use VDD - 0.25 V); sample 1 then reads right with 259 mV
  of margin. Not fixed in the amplifier: a comparator whose latch does not share nodes with
  the input pair (a double-tail latch) would keep the old range.
- column, tt and ss_cold: the write of a 1 stored a 0 when D fell just after CLK rose. Two
  causes. The bench: CLK's pin carries timing, the decoder and 16 write drivers (about
  0.2 pF), and its buf_2 takes 0.6 ns at tt and 2 to 3 ns at ss_cold to bring it to VDD/2,
  so a D stepped 0.1 ns after CLK at the sources reached its pin first; the bench now steps
  D after CLK has crossed and prints t_hold_ns. The latch: G = NOR(CLK, WEN) fell only once
  CLK passed about 0.8 V (minimum nMOS against 0.84 um series pMOS), 1.5 ns after CLK's
  VDD/2 at ss_cold, so a D 0.4 ns after CLK still got in. Fix (wrdrv): 1.26 um nMOS on CLK,
  0.42 um series pMOS, a series pMOS on CLK in the input's pull-up: errors 0 at tt, ss_cold
  and ff_hot.
- periph_access, ss_cold: RDQ changed 1 ns after CLK's source edge, reached the timing latch
  before the slow CLK pin had closed it, and the first edge started a write and a read at
  once (negative stage delays). The bench now changes the qualifiers 4 ns after the edge.
  It still failed: on the 6 ns CLK edge at ss_cold (a buf_2 on the CLK load of timing, the
  decoder and 16 write drivers) timing's CLK inverter (0.42/0.84 um) let CLKB fall only once
  CLK passed about 0.8 V, 2.5 ns after CLK's VDD/2, and RDQ got into the open latch. Fix
  (timing): the CLK inverter skewed to 1.26/0.42 um; RQ stays 0 through the write and every
  stage delay is positive and in order (periph_access, ss_cold). CLK to RWL is 6.0 ns against
  the 4.0 ns allotted to CLK buffer, timing and row driver; most of the excess is CLK's own
  slow edge.
- retpath, ss_cold (design review RV-5; pattern at ss_cold had 16 errors in row 5): RET at
  the datasheet's 3 ns setup lost to the access and to the trim load at the entry edge. Cause:
  synthesis put RET two to three kit stages deep, and at ss, 1.1 V, 0 C a stage takes 0.5 to
  3.8 ns: RET pin to WRQ 2.35 ns (NOR2B, then AND3), and the trim register's mux2 took 3.8 ns
  from its select; the mode register's entry path was slower still, and RET needed 6.13 ns.
  Fix: RET one hand-placed gate from RDQ and WRQ (NOR2).
- retpath, ss_cold, RDQ and WRQ on NOR2s and the trim register's D as NOR2 then A21O with RET:
  the access and the trim load were stopped at 3 ns, but RDY stayed 1 up to 7.7 ns: the mode
  register's RET path was still synthesised. Fix: the mode register's D pins one gate from RET
  (A21O, O21AI).
- retpath, ss_cold, with that: 3 ns held, but at 2.25 ns the write went through and RDY stayed
  1; RET, on sixteen kit inputs, took 1.74 ns from its buf_2 to VDD/2. Fix: the trim register's
  eight gates behind a buf_4 (RET to its pin 1.02 ns).
- retpath, ss_cold, with that: 3 ns held with no margin: at 2.9 ns TQ took 15. TRIM, changed
  3 ns before the edge with RET, reached the D pins (mux2i, NOR2, A21O) before RET had closed
  them, and the pulse was still in the flip-flops' setup window. Fix: the trim register behind
  a kit clock gate whose enable is one NOR2 from RET, TRIM straight to D, no buffer; least
  setup 2.06 ns (RET to its pin 1.15 ns on nine inputs).
- column at the crossing sf, 1.1 V, 0 C (make crossings at e6a7d76): errors 2, t_hold 0.05 ns.
  In the write of 1, D's source steps 3.2 ns after CLK's (more than the datasheet's 3 ns hold,
  as the pattern bench applies it, from the sources) and reached its pin 0.05 ns after CLK's
  pin had crossed VDD/2; the write driver's data latch, closed by G = NOR(CLK, WEN) through
  its 1.26 um nMOS on CLK, slow at sf and 0 C, took the new D, and the cell was written 0. The
  same bench with D's step 1.0 ns later (`--at tdh=4.2e-9`, so t_hold 1.05 ns) has errors 0,
  t_write 2.1 ns, t_precharge 11.8 ns (53 s wall, load 9.3). Not fixed: the write driver and
  the datasheet's hold are not this work's; the case stays a row of the crossings table. The
  decoder's address latch closes on the same slow CLK and was not tested for it.
- retpath at the crossing sf, 1.1 V, 0 C (08ad568): RET at 3 ns still stops the access, but
  not the trim register's clock gate or the mode register: TQ took 10 and RDY stayed 1; least
  setup 3.63 ns. The enable reaches the clock gate 2.17 ns before CLK reaches its pin, and
  still too late: the kit's sequential cells (dlclkp_1, dfrtp_1) need a longer setup with slow
  nMOS at 1.1 V, 0 C; timing's own latches, which close on CLK, held. Tried: the sequencer's
  flip-flops and clock gate on CLK through two clkbuf_1 (uncommitted at 90c13f1): the wake
  then never reached ACTIVE at that crossing (RDY still 0 at edge 8; cause not found), and it
  would also have asked RET, EN, WE and TRIM to be held after CLK. Not fixed; the spec's
  corners, ss_cold included, hold at 3 ns.

