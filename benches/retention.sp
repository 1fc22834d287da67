retention: the rail through a 2 ms sleep at the trimmed code after the sequencer's entry
* Drive: the synthesised sequencer (cell seq, the kit's hd cells) as in the macro: CLK at
* 2 MHz (the datasheet's entry clock, its fastest) through a sky130_fd_sc_hd__clkbuf_16, RST_N,
* RET and TRIM through sky130_fd_sc_hd__buf_2, pgate on PG_N. RST_N rises at 0.5 us; edges 1 to
* 8 count the wake (RDY at edge 8), edge 9 loads TRIM, RET rises 0.25 us before edge 10, the
* entry edge (5.25 us): BYP_N, RETEN and BOOST switch at that one edge, and BOOST falls at its
* 24th edge after it (17.25 us). The clock stops low after edge 36; then quiescent retention
* to 2.0018 ms after the boost, at the corner's trim code and again at codes 0 and 15. Load:
* the 256-cell array on VRET, row lines at 0 V, bitlines at their long-sleep level 0 V, VNW on
* VRET, holding a checkerboard (.nodeset and .ic). Gear integration with a 1 us step bound:
* the quiescent loop runs on nanoamps into picofarads and settles over milliseconds, and the
* generator's current is read from the same record, which gear does not ring.
* Prints:
*   rail_err_steps  largest |VRET - (code + 4) VDD / 30| from 10 us after the boost ends to the
*                   end, in steps of VDD / 30, worst of the three codes; per code (suffix _tc
*                   for the trim code, _c0, _c15) the same with t_worst_us, its time after the
*                   boost ends, and the figures below
*   t_entry_us, t_boost_us  the entry edge (BYP_N at VDD / 2) and the boost's length (to BOOST
*                   falling at VDD / 2)
*   vret_entry_min_mv  the rail's minimum from the entry edge to the boost's end, beside
*                   floor_mv (code less one step); entry_dip_steps its distance under the code
*                   in steps (the architecture asks at most 0.5), t_under_floor_ns the time
*                   under the floor
*   sel_err_mv      the tap SEL less its code at the entry edge
*   vret_boost_end_mv  the rail as the boost ends (the release starts from it)
*   vret_min_mv, vret_max_mv  the rail's extremes over the whole sleep after the boost
*   floor_mv, target_mv, vret_end_mv  code less one step, the code, the rail over the last 100 us
*   i_gen_na        at the trim code: the generator's VDD current less what it delivers to
*                   VRET, over the last 100 us; i_gen_mid_na the same 500 us earlier (settling); i_gen_lo_na and
*                   i_gen_hi_na its least and greatest point in the last window, and
*                   i_gen_flips the share of consecutive increments there that reverse sign
*                   (a ringing record reverses at every point: 1)
* Judged: rail_err_steps in the row retention_rail (at most 1), every corner.
* [RV-1, RV-2, RV-10, OP-1]
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.options klu method=gear
* case 0 retains at the corner's trim code; cases 1 and 2 at codes 0 and 15 (alterparam)
.param code_sel = {trim_code}
.param tq0 = {code_sel - 2*floor(code_sel/2)}
.param tq1 = {floor(code_sel/2) - 2*floor(code_sel/4)}
.param tq2 = {floor(code_sel/4) - 2*floor(code_sel/8)}
.param tq3 = {floor(code_sel/8)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
vhalf VHALF 0 {vdd/2}
vcode CODE 0 {code_sel}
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
* the generator, its supply through an ammeter; VFB tied to VRET as one level up
vm_gen VDD VDD_GEN 0
xgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VRET VDD_GEN 0 retgen
* the array's retention load through an ammeter
vm_arr VRET VRETA 0
* the array as its retention load: the 16 tiles see the same nodes (every bit and row line
* at 0 V, the rail, VNW on the rail) and hold the same local checkerboard, so with no mismatch
* drawn they carry the same currents and charges: one tile4x4, with 15 times its supply
* current drawn from the rail beside it (fmul_a), is the array exactly
* (a run with samples would draw one tile's mismatch sixteen times, not the array's: the
* array's mismatch needs the whole array16x16 in its place)
xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VRETAT VRETAT 0 tile4x4
vmeas_a VRETA VRETAT 0
fmul_a VRETA 0 vmeas_a 15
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
.save v(VDD) v(VRET) v(CODE) v(VHALF) v(BYP_N) v(BOOST) v(xgen.SEL) i(vm_gen) i(vm_arr)
.control
* the entry edge at 5.25 us, BOOST's fall at its 24th edge after it (17.25 us); the rail is
* judged from 10 us after the boost; the sleep ends 2.0018 ms after the boost
let tend = 2.01905m
let errs = vector(3)
let nc = 0
while nc < 3
  if nc = 1
    alterparam code_sel = 0
    reset
  end
  if nc = 2
    alterparam code_sel = 15
    reset
  end
  tran 0.1u $&tend 0 1u
  meas tran te when v(byp_n)=v(vhalf) rise=1
  meas tran tb when v(boost)=v(vhalf) fall=1
  let tj = tb + 10u
  let tw1 = tend - 100u
  let tw0 = tend - 600u
  let tw0e = tend - 500u
  let vd = v(vdd)[0]
  let code = v(code)[0]
  let target = (code + 4) * vd / 30
  let step = vd / 30
  let floorv = target - step
  meas tran ventmin min v(vret) from=$&te to=$&tb
  meas tran vbend find v(vret) at=$&tb
  meas tran vslmin min v(vret) from=$&tb to=$&tend
  meas tran vslmax max v(vret) from=$&tb to=$&tend
  meas tran vret_end avg v(vret) from=$&tw1 to=$&tend
  meas tran sel_te find v(xgen.sel) at=$&te
  * time under the floor from the entry edge to the boost's end
  let vr = v(vret)
  let n = length(time)
  let tuf = 0
  let i = 1
  while i < n
    if (time[i] > te) & (time[i] <= tb)
      if vr[i] < floorv
        let tuf = tuf + time[i] - time[i - 1]
      end
    end
    let i = i + 1
  end
  * the worst point from tj on, and its time
  let vr = v(vret)
  let n = length(time)
  let errmax = -1
  let tworst = 0
  let i = 0
  while i < n
    if time[i] >= tj
      let e = abs(vr[i] - target)
      if e > errmax
        let errmax = e
        let tworst = time[i]
      end
    end
    let i = i + 1
  end
  let errs[nc] = errmax / step
  let e_steps = errmax / step
  let t_worst_us = (tworst - tb) * 1e6
  let code_n = code
  let vret_entry_min_mv = ventmin * 1000
  let entry_dip_steps = (target - ventmin) / step
  let t_under_floor_ns = tuf * 1e9
  let sel_err_mv = (sel_te - target) * 1000
  let t_entry_us = te * 1e6
  let t_boost_us = (tb - te) * 1e6
  let vret_boost_end_mv = vbend * 1000
  let vret_min_mv = vslmin * 1000
  let vret_max_mv = vslmax * 1000
  let vret_end_mv = vret_end * 1000
  let floor_mv = floorv * 1000
  let target_mv = target * 1000
  if nc = 0
    set sfx = tc
  end
  if nc = 1
    set sfx = c0
  end
  if nc = 2
    set sfx = c15
  end
  echo "code_$sfx = $&code_n"
  echo "rail_err_steps_$sfx = $&e_steps"
  echo "t_worst_us_$sfx = $&t_worst_us"
  echo "t_entry_us_$sfx = $&t_entry_us"
  echo "t_boost_us_$sfx = $&t_boost_us"
  echo "vret_entry_min_mv_$sfx = $&vret_entry_min_mv"
  echo "entry_dip_steps_$sfx = $&entry_dip_steps"
  echo "t_under_floor_ns_$sfx = $&t_under_floor_ns"
  echo "sel_err_mv_$sfx = $&sel_err_mv"
  echo "vret_boost_end_mv_$sfx = $&vret_boost_end_mv"
  echo "vret_min_mv_$sfx = $&vret_min_mv"
  echo "vret_max_mv_$sfx = $&vret_max_mv"
  echo "vret_end_mv_$sfx = $&vret_end_mv"
  echo "floor_mv_$sfx = $&floor_mv"
  echo "target_mv_$sfx = $&target_mv"
  if nc = 0
    * the generator's current at the trim code: window means, and its points over the last
    * window
    let ig = i(vm_gen) - i(vm_arr)
    meas tran ivdd avg i(vm_gen) from=$&tw1 to=$&tend
    meas tran iarr avg i(vm_arr) from=$&tw1 to=$&tend
    meas tran ivdd_mid avg i(vm_gen) from=$&tw0 to=$&tw0e
    meas tran iarr_mid avg i(vm_arr) from=$&tw0 to=$&tw0e
    let i_gen_na = (ivdd - iarr) * 1e9
    let i_gen_mid_na = (ivdd_mid - iarr_mid) * 1e9
    let i_load_na = iarr * 1e9
    let lo = 1
    let hi = -1
    let npts = 0
    let nflip = 0
    let dprev = 0
    let i = 1
    while i < n
      if time[i] >= tw1
        if ig[i] < lo
          let lo = ig[i]
        end
        if ig[i] > hi
          let hi = ig[i]
        end
        let d = ig[i] - ig[i - 1]
        if npts > 0
          if d * dprev < 0
            let nflip = nflip + 1
          end
        end
        let dprev = d
        let npts = npts + 1
      end
      let i = i + 1
    end
    let i_gen_lo_na = lo * 1e9
    let i_gen_hi_na = hi * 1e9
    let i_gen_flips = nflip / (npts - 1)
    let window_points = npts
    echo "i_gen_na = $&i_gen_na"
    echo "i_gen_mid_na = $&i_gen_mid_na"
    echo "i_gen_lo_na = $&i_gen_lo_na"
    echo "i_gen_hi_na = $&i_gen_hi_na"
    echo "i_gen_flips = $&i_gen_flips"
    echo "window_points = $&window_points"
    echo "i_load_na = $&i_load_na"
  end
  let nc = nc + 1
end
let rail_err_steps = vecmax(errs)
echo "rail_err_steps = $&rail_err_steps"
.endc
.end
