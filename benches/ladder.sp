ladder: the retention rail at all 16 trim codes, each on VRET after the sequencer's entry
* For each code 0..15 (the TRIM sources' levels altered and the circuit reset, so that every
* code starts from its own operating point): the synthesised sequencer (cell seq) drives the
* generator as in the macro: CLK at 2 MHz (the datasheet's entry clock) through a
* sky130_fd_sc_hd__clkbuf_16, RST_N, RET and TRIM through sky130_fd_sc_hd__buf_2, pgate on
* PG_N. RST_N rises at 0.5 us, edges 1 to 8 count the wake, edge 9 loads TRIM (the hold
* capacitor's divider moves SEL to the code with TQ), RET rises 0.25 us before edge 10, the
* entry edge (5.25 us), where BYP_N, RETEN and BOOST switch together; BOOST falls at its 24th
* edge after it (12 us later); the clock stops after edge 36; then 200 us of quiescent
* retention from the boost's end. VRET is the mean over the last 10 us, and each code prints
* when the rail last left 0.1 step of that level after the boost (settle_max_us the latest of
* all; a code not settled before the judging window shows it) and how far the mean over 100
* to 110 us after the boost lay from it (drift_max_mv the largest: the rail's own drift over
* the last 100 us, which a 20 us sleep hid: 16 mV at sf, 70 C, code 15). Load: the 256-cell
* array on VRET, row lines at 0 V, bitlines at their long-sleep level 0 V, VNW on VRET,
* holding a checkerboard. Codes 0 and 15 also give the input stage's headroom in the judging
* window (200 us after the boost) and boosted (the last microsecond of the boost): the tail
* source's and the input pair's distance from the edge of saturation, taken as 100 mV (4 Ut
* at 70 C, the weak-inversion saturation voltage of a device at these currents):
*   tail: VDD - V(TAIL) - 0.1
*   pair: min(V(TAIL) - V(D1), V(TAIL) - V(D2)) - 0.1   (each input device's Vds, its diode
*         load below it)
* entry_min_mv is the least over the 16 codes of the rail's minimum from the entry edge to the
* boost's end less its code's floor (code less one step): negative means under the floor.
* Gear integration with a 1 us step bound (the retention bench's method).
* Judged: lowest_mv, step_min_mv, step_max_mv (rows ladder_lowest, ladder_step_min,
* ladder_step_max), every corner.
* [OP-3, LM-4, BG-2]
* the trim table: every corner names its process's code, although this bench sweeps all 16
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.options klu method=gear
.param code_sel = 0
.param tq0 = {code_sel - 2*floor(code_sel/2)}
.param tq1 = {floor(code_sel/2) - 2*floor(code_sel/4)}
.param tq2 = {floor(code_sel/4) - 2*floor(code_sel/8)}
.param tq3 = {floor(code_sel/8)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
vhalf VHALF 0 {vdd/2}
* the sequencer's pins as the macro's host drives them: CLK through a clock buffer, the rest
* through the kit's buffer, on the bench's supply; EN and WE low (no access)
vs_clk S_CLK 0 pwl(0 0 750n 0 750.2n {vdd} 1000n {vdd} 1000.2n 0 
+ 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0 1750n 0 1750.2n {vdd} 2000n {vdd} 2000.2n 0 
+ 2250n 0 2250.2n {vdd} 2500n {vdd} 2500.2n 0 2750n 0 2750.2n {vdd} 3000n {vdd} 3000.2n 0 
+ 3250n 0 3250.2n {vdd} 3500n {vdd} 3500.2n 0 3750n 0 3750.2n {vdd} 4000n {vdd} 4000.2n 0 
+ 4250n 0 4250.2n {vdd} 4500n {vdd} 4500.2n 0 4750n 0 4750.2n {vdd} 5000n {vdd} 5000.2n 0 
+ 5250n 0 5250.2n {vdd} 5500n {vdd} 5500.2n 0 5750n 0 5750.2n {vdd} 6000n {vdd} 6000.2n 0 
+ 6250n 0 6250.2n {vdd} 6500n {vdd} 6500.2n 0 6750n 0 6750.2n {vdd} 7000n {vdd} 7000.2n 0 
+ 7250n 0 7250.2n {vdd} 7500n {vdd} 7500.2n 0 7750n 0 7750.2n {vdd} 8000n {vdd} 8000.2n 0 
+ 8250n 0 8250.2n {vdd} 8500n {vdd} 8500.2n 0 8750n 0 8750.2n {vdd} 9000n {vdd} 9000.2n 0 
+ 9250n 0 9250.2n {vdd} 9500n {vdd} 9500.2n 0 9750n 0 9750.2n {vdd} 10000n {vdd} 10000.2n 0 
+ 10250n 0 10250.2n {vdd} 10500n {vdd} 10500.2n 0 
+ 10750n 0 10750.2n {vdd} 11000n {vdd} 11000.2n 0 
+ 11250n 0 11250.2n {vdd} 11500n {vdd} 11500.2n 0 
+ 11750n 0 11750.2n {vdd} 12000n {vdd} 12000.2n 0 
+ 12250n 0 12250.2n {vdd} 12500n {vdd} 12500.2n 0 
+ 12750n 0 12750.2n {vdd} 13000n {vdd} 13000.2n 0 
+ 13250n 0 13250.2n {vdd} 13500n {vdd} 13500.2n 0 
+ 13750n 0 13750.2n {vdd} 14000n {vdd} 14000.2n 0 
+ 14250n 0 14250.2n {vdd} 14500n {vdd} 14500.2n 0 
+ 14750n 0 14750.2n {vdd} 15000n {vdd} 15000.2n 0 
+ 15250n 0 15250.2n {vdd} 15500n {vdd} 15500.2n 0 
+ 15750n 0 15750.2n {vdd} 16000n {vdd} 16000.2n 0 
+ 16250n 0 16250.2n {vdd} 16500n {vdd} 16500.2n 0 
+ 16750n 0 16750.2n {vdd} 17000n {vdd} 17000.2n 0 
+ 17250n 0 17250.2n {vdd} 17500n {vdd} 17500.2n 0 
+ 17750n 0 17750.2n {vdd} 18000n {vdd} 18000.2n 0 
+ 18250n 0 18250.2n {vdd} 18500n {vdd} 18500.2n 0)
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16
vs_rst S_RST 0 pwl(0 0 500n 0 500.2n {vdd})
xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 5000n 0 5000.2n {vdd})
xb_ret S_RET 0 0 VTB VTB RET sky130_fd_sc_hd__buf_2
xb_en 0 0 0 VTB VTB EN sky130_fd_sc_hd__buf_2
xb_we 0 0 0 VTB VTB WE sky130_fd_sc_hd__buf_2
vs_t0 S_T0 0 {vdd*tq0}
xb_t0 S_T0 0 0 VTB VTB TRIM0 sky130_fd_sc_hd__buf_2
vs_t1 S_T1 0 {vdd*tq1}
xb_t1 S_T1 0 0 VTB VTB TRIM1 sky130_fd_sc_hd__buf_2
vs_t2 S_T2 0 {vdd*tq2}
xb_t2 S_T2 0 0 VTB VTB TRIM2 sky130_fd_sc_hd__buf_2
vs_t3 S_T3 0 {vdd*tq3}
xb_t3 S_T3 0 0 VTB VTB TRIM3 sky130_fd_sc_hd__buf_2
* the sequencer on the macro's supply; its TQ, RETEN, BOOST and BYP_N drive the generator
xseq CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST
+ BYP_N RDY VDD 0 seq
* PG_N drives the periphery header (about 1 pF of gate); VDDP carries no periphery here
vrefs VREFC 0 {vdd-0.25}
xpg PG_N VDD VDDP VREFC 0 pgate
* SLEEP's load: the sixteen sense amplifiers' latch and Q clamp gates
xlslp 0 SLEEP 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
* step bound through the entry: PWL corners every 20 ns for 8 us from the entry edge; with a
* 1 us bound alone the solver stepped over the rail's fall and its undershoot
vbrk BRK 0 pwl(0 0 5.25u 0 5.27u 1m 5.29u 0 5.31u 1m 5.33u 0 5.35u 1m 5.37u 0 5.39u 1m 5.41u 0
+ 5.43u 1m 5.45u 0 5.47u 1m 5.49u 0 5.51u 1m 5.53u 0 5.55u 1m 5.57u 0 5.59u 1m 5.61u 0 5.63u 1m
+ 5.65u 0 5.67u 1m 5.69u 0 5.71u 1m 5.73u 0 5.75u 1m 5.77u 0 5.79u 1m 5.81u 0 5.83u 1m 5.85u 0
+ 5.87u 1m 5.89u 0 5.91u 1m 5.93u 0 5.95u 1m 5.97u 0 5.99u 1m 6.01u 0 6.03u 1m 6.05u 0 6.07u 1m
+ 6.09u 0 6.11u 1m 6.13u 0 6.15u 1m 6.17u 0 6.19u 1m 6.21u 0 6.23u 1m 6.25u 0 6.27u 1m 6.29u 0
+ 6.31u 1m 6.33u 0 6.35u 1m 6.37u 0 6.39u 1m 6.41u 0 6.43u 1m 6.45u 0 6.47u 1m 6.49u 0 6.51u 1m
+ 6.53u 0 6.55u 1m 6.57u 0 6.59u 1m 6.61u 0 6.63u 1m 6.65u 0 6.67u 1m 6.69u 0 6.71u 1m 6.73u 0
+ 6.75u 1m 6.77u 0 6.79u 1m 6.81u 0 6.83u 1m 6.85u 0 6.87u 1m 6.89u 0 6.91u 1m 6.93u 0 6.95u 1m
+ 6.97u 0 6.99u 1m 7.01u 0 7.03u 1m 7.05u 0 7.07u 1m 7.09u 0 7.11u 1m 7.13u 0 7.15u 1m 7.17u 0
+ 7.19u 1m 7.21u 0 7.23u 1m 7.25u 0 7.27u 1m 7.29u 0 7.31u 1m 7.33u 0 7.35u 1m 7.37u 0 7.39u 1m
+ 7.41u 0 7.43u 1m 7.45u 0 7.47u 1m 7.49u 0 7.51u 1m 7.53u 0 7.55u 1m 7.57u 0 7.59u 1m 7.61u 0
+ 7.63u 1m 7.65u 0 7.67u 1m 7.69u 0 7.71u 1m 7.73u 0 7.75u 1m 7.77u 0 7.79u 1m 7.81u 0 7.83u 1m
+ 7.85u 0 7.87u 1m 7.89u 0 7.91u 1m 7.93u 0 7.95u 1m 7.97u 0 7.99u 1m 8.01u 0 8.03u 1m 8.05u 0
+ 8.07u 1m 8.09u 0 8.11u 1m 8.13u 0 8.15u 1m 8.17u 0 8.19u 1m 8.21u 0 8.23u 1m 8.25u 0 8.27u 1m
+ 8.29u 0 8.31u 1m 8.33u 0 8.35u 1m 8.37u 0 8.39u 1m 8.41u 0 8.43u 1m 8.45u 0 8.47u 1m 8.49u 0
+ 8.51u 1m 8.53u 0 8.55u 1m 8.57u 0 8.59u 1m 8.61u 0 8.63u 1m 8.65u 0 8.67u 1m 8.69u 0 8.71u 1m
+ 8.73u 0 8.75u 1m 8.77u 0 8.79u 1m 8.81u 0 8.83u 1m 8.85u 0 8.87u 1m 8.89u 0 8.91u 1m 8.93u 0
+ 8.95u 1m 8.97u 0 8.99u 1m 9.01u 0 9.03u 1m 9.05u 0 9.07u 1m 9.09u 0 9.11u 1m 9.13u 0 9.15u 1m
+ 9.17u 0 9.19u 1m 9.21u 0 9.23u 1m 9.25u 0 9.27u 1m 9.29u 0 9.31u 1m 9.33u 0 9.35u 1m 9.37u 0
+ 9.39u 1m 9.41u 0 9.43u 1m 9.45u 0 9.47u 1m 9.49u 0 9.51u 1m 9.53u 0 9.55u 1m 9.57u 0 9.59u 1m
+ 9.61u 0 9.63u 1m 9.65u 0 9.67u 1m 9.69u 0 9.71u 1m 9.73u 0 9.75u 1m 9.77u 0 9.79u 1m 9.81u 0
+ 9.83u 1m 9.85u 0 9.87u 1m 9.89u 0 9.91u 1m 9.93u 0 9.95u 1m 9.97u 0 9.99u 1m 10.01u 0
+ 10.03u 1m 10.05u 0 10.07u 1m 10.09u 0 10.11u 1m 10.13u 0 10.15u 1m 10.17u 0 10.19u 1m
+ 10.21u 0 10.23u 1m 10.25u 0 10.27u 1m 10.29u 0 10.31u 1m 10.33u 0 10.35u 1m 10.37u 0
+ 10.39u 1m 10.41u 0 10.43u 1m 10.45u 0 10.47u 1m 10.49u 0 10.51u 1m 10.53u 0 10.55u 1m
+ 10.57u 0 10.59u 1m 10.61u 0 10.63u 1m 10.65u 0 10.67u 1m 10.69u 0 10.71u 1m 10.73u 0
+ 10.75u 1m 10.77u 0 10.79u 1m 10.81u 0 10.83u 1m 10.85u 0 10.87u 1m 10.89u 0 10.91u 1m
+ 10.93u 0 10.95u 1m 10.97u 0 10.99u 1m 11.01u 0 11.03u 1m 11.05u 0 11.07u 1m 11.09u 0
+ 11.11u 1m 11.13u 0 11.15u 1m 11.17u 0 11.19u 1m 11.21u 0 11.23u 1m 11.25u 0 11.27u 1m
+ 11.29u 0 11.31u 1m 11.33u 0 11.35u 1m 11.37u 0 11.39u 1m 11.41u 0 11.43u 1m 11.45u 0
+ 11.47u 1m 11.49u 0 11.51u 1m 11.53u 0 11.55u 1m 11.57u 0 11.59u 1m 11.61u 0 11.63u 1m
+ 11.65u 0 11.67u 1m 11.69u 0 11.71u 1m 11.73u 0 11.75u 1m 11.77u 0 11.79u 1m 11.81u 0
+ 11.83u 1m 11.85u 0 11.87u 1m 11.89u 0 11.91u 1m 11.93u 0 11.95u 1m 11.97u 0 11.99u 1m
+ 12.01u 0 12.03u 1m 12.05u 0 12.07u 1m 12.09u 0 12.11u 1m 12.13u 0 12.15u 1m 12.17u 0
+ 12.19u 1m 12.21u 0 12.23u 1m 12.25u 0 12.27u 1m 12.29u 0 12.31u 1m 12.33u 0 12.35u 1m
+ 12.37u 0 12.39u 1m 12.41u 0 12.43u 1m 12.45u 0 12.47u 1m 12.49u 0 12.51u 1m 12.53u 0
+ 12.55u 1m 12.57u 0 12.59u 1m 12.61u 0 12.63u 1m 12.65u 0 12.67u 1m 12.69u 0 12.71u 1m
+ 12.73u 0 12.75u 1m 12.77u 0 12.79u 1m 12.81u 0 12.83u 1m 12.85u 0 12.87u 1m 12.89u 0
+ 12.91u 1m 12.93u 0 12.95u 1m 12.97u 0 12.99u 1m 13.01u 0 13.03u 1m 13.05u 0 13.07u 1m
+ 13.09u 0 13.11u 1m 13.13u 0 13.15u 1m 13.17u 0 13.19u 1m 13.21u 0 13.23u 1m 13.25u 0)
rbrk BRK 0 1g
* the generator; VFB tied to VRET as one level up
xgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VRET VDD 0 retgen
* the array's retention load: the 16 tiles see the same nodes (every bit and row line at 0 V,
* VRET, VNW on VRET) and hold the same local checkerboard, so with no mismatch drawn they
* carry the same currents and charges: one tile4x4, with 15 times its supply current drawn
* from VRET beside it, is the array exactly
* (a run with samples would draw one tile's mismatch sixteen times, not the array's: the
* array's mismatch needs the whole array16x16 in its place)
xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VRETT VRETT 0 tile4x4
vmeas_a VRET VRETT 0
fmul_a VRET 0 vmeas_a 15
* the stored checkerboard: Q = 1 where row + column is even
.nodeset v(xa.xc00.q)=1 v(xa.xc00.qb)=0 v(xa.xc01.q)=0 v(xa.xc01.qb)=1
+ v(xa.xc02.q)=1 v(xa.xc02.qb)=0 v(xa.xc03.q)=0 v(xa.xc03.qb)=1
+ v(xa.xc10.q)=0 v(xa.xc10.qb)=1 v(xa.xc11.q)=1 v(xa.xc11.qb)=0
+ v(xa.xc12.q)=0 v(xa.xc12.qb)=1 v(xa.xc13.q)=1 v(xa.xc13.qb)=0
+ v(xa.xc20.q)=1 v(xa.xc20.qb)=0 v(xa.xc21.q)=0 v(xa.xc21.qb)=1
+ v(xa.xc22.q)=1 v(xa.xc22.qb)=0 v(xa.xc23.q)=0 v(xa.xc23.qb)=1
+ v(xa.xc30.q)=0 v(xa.xc30.qb)=1 v(xa.xc31.q)=1 v(xa.xc31.qb)=0
+ v(xa.xc32.q)=0 v(xa.xc32.qb)=1 v(xa.xc33.q)=1 v(xa.xc33.qb)=0
* the same checkerboard held through the operating point: a .nodeset alone is lost whenever
* the operating point falls back to gmin stepping, and the cells then sit at their
* metastable point
.ic v(xa.xc00.q)=1 v(xa.xc00.qb)=0 v(xa.xc01.q)=0 v(xa.xc01.qb)=1
+ v(xa.xc02.q)=1 v(xa.xc02.qb)=0 v(xa.xc03.q)=0 v(xa.xc03.qb)=1
+ v(xa.xc10.q)=0 v(xa.xc10.qb)=1 v(xa.xc11.q)=1 v(xa.xc11.qb)=0
+ v(xa.xc12.q)=0 v(xa.xc12.qb)=1 v(xa.xc13.q)=1 v(xa.xc13.qb)=0
+ v(xa.xc20.q)=1 v(xa.xc20.qb)=0 v(xa.xc21.q)=0 v(xa.xc21.qb)=1
+ v(xa.xc22.q)=1 v(xa.xc22.qb)=0 v(xa.xc23.q)=0 v(xa.xc23.qb)=1
+ v(xa.xc30.q)=0 v(xa.xc30.qb)=1 v(xa.xc31.q)=1 v(xa.xc31.qb)=0
+ v(xa.xc32.q)=0 v(xa.xc32.qb)=1 v(xa.xc33.q)=1 v(xa.xc33.qb)=0
.save v(VDD) v(VRET) v(VHALF) v(BYP_N) v(BOOST) v(xgen.TAIL) v(xgen.D1) v(xgen.D2)
.control
let vr = vector(16)
let st = vector(16)
let dr = vector(16)
* tail and pair headroom (mV) at code 0 (entries 0 to 3) and code 15 (entries 4 to 7): tail
* quiescent, pair quiescent, tail boosted, pair boosted
let hr = vector(8)
let emin = vector(16)
let k = 0
while k < 16
  alterparam code_sel = $&k
  reset
  tran 50n 217.3u 0 1u
  * the entry edge and the boost's end; the windows from the boost's end
  meas tran te when v(byp_n)=v(vhalf) rise=1
  meas tran tb when v(boost)=v(vhalf) fall=1
  let tj0 = tb + 190u
  let tj1 = tb + 200u
  let tm0 = tb + 100u
  let tm1 = tb + 110u
  let tb0 = tb - 1u
  meas tran vk avg v(vret) from=$&tj0 to=$&tj1
  meas tran vmid avg v(vret) from=$&tm0 to=$&tm1
  meas tran vemin min v(vret) from=$&te to=$&tb
  let emin[k] = (vemin - (k + 3) * v(vdd)[0] / 30) * 1000
  let vr[k] = vk
  let dr[k] = (vmid - vk) * 1000
  * settling: the last time after the boost ends that the rail is more than 0.1 step from the
  * level it is judged at; the code is judged only if that is before the judging window
  let vv = v(vret)
  let tt = time
  let nk = length(tt)
  let tol = 0.1 * v(vdd)[0] / 30
  let ts = tb
  let i = nk - 1
  while i > 0
    if tt[i] < tb
      break
    end
    if abs(vv[i] - vk) > tol
      let ts = tt[i]
      break
    end
    let i = i - 1
  end
  let st[k] = (ts - tb) * 1e6
  if (k = 0) | (k = 15)
    meas tran vddk avg v(vdd) from=$&tj0 to=$&tj1
    meas tran tailq avg v(xgen.tail) from=$&tj0 to=$&tj1
    meas tran d1q avg v(xgen.d1) from=$&tj0 to=$&tj1
    meas tran d2q avg v(xgen.d2) from=$&tj0 to=$&tj1
    meas tran tailb avg v(xgen.tail) from=$&tb0 to=$&tb
    meas tran d1b avg v(xgen.d1) from=$&tb0 to=$&tb
    meas tran d2b avg v(xgen.d2) from=$&tb0 to=$&tb
    let j = 4 * k / 15
    let dq = d1q
    if d2q > d1q
      let dq = d2q
    end
    let db = d1b
    if d2b > d1b
      let db = d2b
    end
    let hr[j] = (vddk - tailq - 0.1) * 1000
    let hr[j + 1] = (tailq - dq - 0.1) * 1000
    let hr[j + 2] = (vddk - tailb - 0.1) * 1000
    let hr[j + 3] = (tailb - db - 0.1) * 1000
  end
  let vk_mv = vk * 1000
  let stk = st[k]
  let drk = dr[k]
  let emk = emin[k]
  echo "code $&k: vret $&vk_mv mV, within 0.1 step of it from $&stk us after the boost, 100 us earlier $&drk mV off, entry minimum $&emk mV from its floor"
  let k = k + 1
end
let vr_mv = vr * 1000
let steps = vr_mv[1,15] - vr_mv[0,14]
let lowest_mv = vr_mv[0]
let highest_mv = vr_mv[15]
let step_min_mv = vecmin(steps)
let settle_max_us = vecmax(st)
let step_max_mv = vecmax(steps)
let drift_max_mv = vecmax(abs(dr))
let entry_min_mv = vecmin(emin)
let tail_headroom0_mv = hr[0]
let pair_headroom0_mv = hr[1]
let tail_headroom0_boost_mv = hr[2]
let pair_headroom0_boost_mv = hr[3]
let tail_headroom15_mv = hr[4]
let pair_headroom15_mv = hr[5]
let tail_headroom15_boost_mv = hr[6]
let pair_headroom15_boost_mv = hr[7]
echo "lowest_mv = $&lowest_mv"
echo "highest_mv = $&highest_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "settle_max_us = $&settle_max_us"
echo "drift_max_mv = $&drift_max_mv"
echo "entry_min_mv = $&entry_min_mv"
echo "tail_headroom0_mv = $&tail_headroom0_mv"
echo "pair_headroom0_mv = $&pair_headroom0_mv"
echo "tail_headroom0_boost_mv = $&tail_headroom0_boost_mv"
echo "pair_headroom0_boost_mv = $&pair_headroom0_boost_mv"
echo "tail_headroom15_mv = $&tail_headroom15_mv"
echo "pair_headroom15_mv = $&pair_headroom15_mv"
echo "tail_headroom15_boost_mv = $&tail_headroom15_boost_mv"
echo "pair_headroom15_boost_mv = $&pair_headroom15_boost_mv"
.endc
.end
