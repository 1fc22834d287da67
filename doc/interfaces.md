# Block interfaces of sram16x16

Each block is one SPICE subcircuit, one file in cells/ (levels above in top/). The port order
below is the contract between blocks: a block changes its ports only together with every level
that instantiates it. Buses are flattened to numbered names, bit 0 first.

| block | file | .subckt line |
|---|---|---|
| bitcell | cells/bitcell.spice | `bitcell BL BLB RBL WL RWL VRET VGR VNW VSS` |
| rowfoot | cells/rowfoot.spice | `rowfoot VGR FOOT VSS` |
| tile4x4 | cells/tile4x4.spice | `tile4x4 BL0 BLB0 RBL0 BL1 BLB1 RBL1 BL2 BLB2 RBL2 BL3 BLB3 RBL3 WL0 RWL0 FOOT0 WL1 RWL1 FOOT1 WL2 RWL2 FOOT2 WL3 RWL3 FOOT3 VRET VNW VSS` |
| array16x16 | top/array16x16.spice | `array16x16 BL0..BL15 BLB0..BLB15 RBL0..RBL15 WL0..WL15 RWL0..RWL15 FOOT0..FOOT15 VRET VNW VSS` (each group of 16 in order) |
| precharge | cells/precharge.spice | `precharge BL BLB RBL PCW_N PCR_N VDDP` |
| wrdrv | cells/wrdrv.spice | `wrdrv D CLK WEN BL BLB VDDP VSS` |
| sa | cells/sa.spice | `sa RBL VREF SAE SLEEP Q VDDP VDD VSS` |
| decoder | cells/decoder.spice | `decoder A0 A1 A2 A3 CLK WLEN RDEN FEN SLEEP WL0..WL15 RWL0..RWL15 FOOT0..FOOT15 VDDP VDD VSS` |
| timing | cells/timing.spice | `timing CLK RDQ WRQ SLEEP PCW_N PCR_N WEN WLEN RDEN FEN SAE VDDP VSS` |
| pgate | cells/pgate.spice | `pgate PG_N VDD VDDP VREF VSS` |
| retgen | cells/retgen.spice | `retgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VFB VDD VSS` |
| seq | build/seq/seq.spice (generated from rtl/seq.sv) | `seq CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST BYP_N RDY VDD VSS` |
| sram16x16 | top/sram16x16.spice | `sram16x16 CLK RST_N EN WE RET A0..A3 D0..D15 TRIM0..TRIM3 VREF Q0..Q15 RDY VDD VSS` |

## Levels and polarities

- Rails: VDD is the always-on supply (1.1 to 1.3 V). VDDP is the periphery's rail behind the
  pgate header, off in retention. VRET is the cell rail from retgen: VDD while active (bypass),
  the trimmed code in retention. VNW is the cell pMOS well, tied to VRET one level up (see the cell's design notes).
- Cell storage: BL high during a write stores Q = 1. The read stack's gate is QB, so a stored 1
  leaves RBL high and a stored 0 discharges it; the sense amplifier's Q is 1 when RBL > VREF.
  Data in equals data out.
- PCW_N, PCR_N: active low; 0 (precharge on) while idle.
- WEN, WLEN, RDEN, FEN, SAE: active high.
- SLEEP: 1 while entering, in retention and while waking; it drives the nMOS clamps on VDD that
  hold every row line low, clamps Q low and resets the sense amplifier's output latch, and clears
  the timing block's latches.
- RETEN: 1 releases the generator's output stage to regulate; 0 holds it (header on, pull-down
  off). BOOST: 1 selects the boosted OTA bias. BYP_N: 0 turns the bypass on (VRET = VDD).
- PG_N: 0 turns the periphery header on (VDDP = VDD).

## The access

The sequencer settles RDQ = EN & !WE & RDY & !RET and WRQ = EN & WE & RDY & !RET before CLK
rises; RET wins over an access at the same edge. Timing captures them at CLK rising.

- Write: CLK rising → PCW_N high → WEN high → WLEN high. CLK falling → WLEN low → WEN low →
  PCW_N low, each step timed by a replica of the row driver.
- Read: CLK rising → PCR_N high and FEN high → RDEN high → SAE after a plain delay. CLK falling →
  RDEN, FEN and SAE low → PCR_N low. The sense amplifier's output latch holds Q until the next
  read.
- The decoder's address latches and the write driver's data latch are transparent only while
  CLK is low and their row or column enables (WLEN, RDEN; WEN) are low, so they close at CLK
  rising and reopen only after the enables have fallen.

## Power-up, reset and the trim register

- RST_N (asynchronous, active low) rises once VDD is within 1.1 to 1.3 V, or at half the
  supply only on a ramp as slow as the one benched (10 ms): the sequencer holds the clamped
  wake (SLEEP = 1, RDY = 0) with the trim register at 15 until RST_N has risen and then counts
  its wake (4 clocks clamped, 4 free) on the clock; RDY rises at the eighth clock edge after
  RST_N's release. Released at half the supply of a 10 us ramp at ss, 1.1 V, 0 C, the
  sequencer is not reset, and RDY does not follow eight clocks later (fails; signoff/pending:
  reset-fast-ramp). The wake's clocks count once VDD is within 1.1 to 1.3 V. Benched: the
  whole macro with RST_N released at half the supply of a 10 ms ramp and the clock from the
  ramp's end (powerup_slow at ss_cold); a clock that runs while the supply is still low is not
  benched (rtl/seq.sv leads every state to RDY = 1 through its wake with RET = 0 and a running
  clock, read from the source, not simulated).
- TRIM[3:0] loads at every clock edge with RDY = 1 and RET = 0. The retention generator's tap
  follows the trim register by charge (retgen's tap hold), within a microsecond, so no
  settling wait stands between a TRIM load and a retention entry, nor between a power-up and
  the first retention: RET may rise at the clock edge after the one that loaded TRIM.
  Measured by settle_trim (a TRIM load down from code + 1 and up from code - 1, retention at
  the next edge) and settle_ramp (power-up from 0 V in 10 us and over 10 ms, the first TRIM
  load 5 ms after RST_N's release), at every corner: the figures are in the results.

## The clock in retention

- From the entry edge through the 24 boosted clocks of entry, and from the wake edge through
  the 4 + 4 clocks of the wake, CLK runs at most 2 MHz (the boost must last at least 12 us).
- In retention (after the last boosted clock, up to the wake edge) CLK may stop, high or low,
  or run at up to 10 MHz, the access clock, so a host may leave its access clock running.
  In the sequencer only its clock gate, the detection of RET = 0, sees it there: the mode
  register, the counter and the trim register keep still. CLK also reaches the periphery's
  clock inputs (timing, the decoder's latches, the write drivers), which sit on VDDP, off
  behind its header.
- Every input but CLK (A, D, EN, WE, RET, TRIM) is held still in retention; RET moves only
  for the wake edge, or while the clock is stopped, and is set up 6 ns before every edge. The
  standby figures assume every input but CLK still.
- The wake edge is the first CLK rising edge with RET = 0 set up 6 ns before it; with RET = 1
  set up 6 ns before an edge the macro stays asleep, also after a stopped clock during which
  RET was 0 (seq_timing: five edges at 10 MHz, then a 1.2 us stop with RET low for 1 us).
- EN, WE and RET are set up 6 ns and TRIM 3 ns before CLK rises; EN, WE and RET are held 3 ns
  and TRIM 6 ns after it. At ss, 1.1 V, 0 C WE reaches RDQ 2.8 ns after its pin, the
  sequencer's gated clock follows CLK at its pin by 1.9 ns and the trim register's clock by
  4.4 ns, and the clock gate's latch needs about 2.5 ns of setup (seq_timing; every check holds
  at these figures and with each 1 ns shorter, at every corner).
- What a running clock costs: at ff, 1.3 V, 70 C the macro draws 131.3 nA in retention with
  CLK at 10 MHz against 14.2 nA with it stopped. The sequencer takes 106.1 nA of it with its
  kit cells extracted (junction areas, wire loads; either level of the held inputs), against
  50.8 nA on the kit's plain cell netlists (seq_standby_clk at 0953045, the two side by side);
  the rest of the macro 24.7 nA: the periphery on VDDP 11.7 nA (header 6.8, decoder 3.4, sense
  amplifiers 1.6 nA), the generator and the array as with the clock stopped (standby_clk at
  93018f4, the whole macro with the plain sequencer, 76.05 nA, its share 51.4 nA). All
  schematic. The rows standby_clocked (the whole macro, plain sequencer) and standby_clocked_seq
  (the extracted sequencer, at most 125 nA: what the 150 nA leaves it) hold it.
