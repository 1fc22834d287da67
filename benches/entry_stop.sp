entry_stop: retention entry with the clock stopped 200 us after the entry edge and two clocks
* Drive: the synthesised sequencer (cell seq) as in the macro, CLK at 2 MHz through a
* sky130_fd_sc_hd__clkbuf_16, RST_N, RET and TRIM (the corner's trim code) through
* sky130_fd_sc_hd__buf_2, pgate on PG_N. RST_N rises at 0.5 us, edges 1 to 8 count the wake,
* edge 9 loads TRIM, RET rises 0.25 us before edge 10, the entry edge (5.25 us). After edges 11
* and 12 the host stops the clock low for 200 us (from 6.5 to 206.75 us): BOOST stays on. The
* clock then restarts and edges 13 to 34 finish the 24 counted clocks (BOOST falls at edge 34,
* 217.25 us); two more edges, the clock stops, and 100 us of quiescent retention follow.
* Load: the 256-cell array on VRET as in the retention bench (one tile4x4 and 15 times its
* current), row lines at 0 V, bitlines at 0 V, VNW on VRET, holding a checkerboard. Gear
* integration with a 1 us step bound, so that the currents are read from a record that does
* not ring.
* Prints:
*   i_stop_na       the generator's VDD current less what it delivers to VRET while the clock is
*                   stopped, mean over 156.5 to 206.5 us; i_stop_prev_na the same over 106.5 to
*                   156.5 us, i_stop_agree_pct their difference against the later, i_stop_lo_na
*                   and i_stop_hi_na the least and greatest point of the later window, and
*                   i_stop_flips the share of its consecutive increments that reverse sign
*   vret_stop_min_mv, vret_stop_max_mv  the rail's extremes while the clock is stopped, from
*                   10 us after the entry edge (the rail's allowed fall) to the restart (15.25 to
*                   206.75 us), beside floor_mv and ceil_mv (code less and plus one step)
*   vret_entry_min_mv  the rail's minimum over the first 10 us after the entry edge
*   t_boost_us      from the entry edge to BOOST falling (212 us expected: 24 clocks and the stop)
*   rail_err_steps  largest |VRET - (code + 4) VDD / 30| from 10 us after the boost to the end
*   bit_margin_mv   the least over the array's cells and over the record from the entry edge to
*                   the end of (Q - QB) in the sense of the stored checkerboard: positive means
*                   every cell kept its bit; bit_margin_end_mv the same at the last point
* Judged: bit_margin_mv at least 0 (row entry_stopped_clock), every corner. [RV-9]
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.options klu method=gear
.param tq0 = {trim_code - 2*floor(trim_code/2)}
.param tq1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param tq2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param tq3 = {floor(trim_code/8)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
vhalf VHALF 0 {vdd/2}
vcode CODE 0 {trim_code}
* the sequencer's pins as the macro's host drives them: CLK through a clock buffer, the rest
* through the kit's buffer, on the bench's supply; EN and WE low (no access)
vs_clk S_CLK 0 pwl(0 0 0.75u 0 0.7502u {vdd} 1u {vdd} 1.0002u 0 
+ 1.25u 0 1.2502u {vdd} 1.5u {vdd} 1.5002u 0 1.75u 0 1.7502u {vdd} 2u {vdd} 2.0002u 0 
+ 2.25u 0 2.2502u {vdd} 2.5u {vdd} 2.5002u 0 2.75u 0 2.7502u {vdd} 3u {vdd} 3.0002u 0 
+ 3.25u 0 3.2502u {vdd} 3.5u {vdd} 3.5002u 0 3.75u 0 3.7502u {vdd} 4u {vdd} 4.0002u 0 
+ 4.25u 0 4.2502u {vdd} 4.5u {vdd} 4.5002u 0 4.75u 0 4.7502u {vdd} 5u {vdd} 5.0002u 0 
+ 5.25u 0 5.2502u {vdd} 5.5u {vdd} 5.5002u 0 5.75u 0 5.7502u {vdd} 6u {vdd} 6.0002u 0 
+ 6.25u 0 6.2502u {vdd} 6.5u {vdd} 6.5002u 0 206.75u 0 206.7502u {vdd} 207u {vdd} 207.0002u 0 
+ 207.25u 0 207.2502u {vdd} 207.5u {vdd} 207.5002u 0 
+ 207.75u 0 207.7502u {vdd} 208u {vdd} 208.0002u 0 
+ 208.25u 0 208.2502u {vdd} 208.5u {vdd} 208.5002u 0 
+ 208.75u 0 208.7502u {vdd} 209u {vdd} 209.0002u 0 
+ 209.25u 0 209.2502u {vdd} 209.5u {vdd} 209.5002u 0 
+ 209.75u 0 209.7502u {vdd} 210u {vdd} 210.0002u 0 
+ 210.25u 0 210.2502u {vdd} 210.5u {vdd} 210.5002u 0 
+ 210.75u 0 210.7502u {vdd} 211u {vdd} 211.0002u 0 
+ 211.25u 0 211.2502u {vdd} 211.5u {vdd} 211.5002u 0 
+ 211.75u 0 211.7502u {vdd} 212u {vdd} 212.0002u 0 
+ 212.25u 0 212.2502u {vdd} 212.5u {vdd} 212.5002u 0 
+ 212.75u 0 212.7502u {vdd} 213u {vdd} 213.0002u 0 
+ 213.25u 0 213.2502u {vdd} 213.5u {vdd} 213.5002u 0 
+ 213.75u 0 213.7502u {vdd} 214u {vdd} 214.0002u 0 
+ 214.25u 0 214.2502u {vdd} 214.5u {vdd} 214.5002u 0 
+ 214.75u 0 214.7502u {vdd} 215u {vdd} 215.0002u 0 
+ 215.25u 0 215.2502u {vdd} 215.5u {vdd} 215.5002u 0 
+ 215.75u 0 215.7502u {vdd} 216u {vdd} 216.0002u 0 
+ 216.25u 0 216.2502u {vdd} 216.5u {vdd} 216.5002u 0 
+ 216.75u 0 216.7502u {vdd} 217u {vdd} 217.0002u 0 
+ 217.25u 0 217.2502u {vdd} 217.5u {vdd} 217.5002u 0 
+ 217.75u 0 217.7502u {vdd} 218u {vdd} 218.0002u 0 
+ 218.25u 0 218.2502u {vdd} 218.5u {vdd} 218.5002u 0)
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16
vs_rst S_RST 0 pwl(0 0 500n 0 500.2n {vdd})
xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 5u 0 5.0002u {vdd})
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
.save v(VDD) v(VRET) v(CODE) v(VHALF) v(BYP_N) v(BOOST) i(vm_gen) i(vm_arr)
+ v(xa.xc00.q) v(xa.xc00.qb) v(xa.xc01.q) v(xa.xc01.qb) v(xa.xc02.q) v(xa.xc02.qb) v(xa.xc03.q) v(xa.xc03.qb) v(xa.xc10.q) v(xa.xc10.qb) v(xa.xc11.q) v(xa.xc11.qb) v(xa.xc12.q) v(xa.xc12.qb) v(xa.xc13.q) v(xa.xc13.qb) v(xa.xc20.q) v(xa.xc20.qb) v(xa.xc21.q) v(xa.xc21.qb) v(xa.xc22.q) v(xa.xc22.qb) v(xa.xc23.q) v(xa.xc23.qb) v(xa.xc30.q) v(xa.xc30.qb) v(xa.xc31.q) v(xa.xc31.qb) v(xa.xc32.q) v(xa.xc32.qb) v(xa.xc33.q) v(xa.xc33.qb)
.control
tran 0.1u 317.3u 0 1u
meas tran te when v(byp_n)=v(vhalf) rise=1
meas tran tb when v(boost)=v(vhalf) fall=1
let vd = v(vdd)[0]
let code = v(code)[0]
let target = (code + 4) * vd / 30
let step = vd / 30
let floorv = target - step
let ceilv = target + step
let t_boost_us = (tb - te) * 1e6
echo "t_boost_us = $&t_boost_us"
* the generator's current while the clock is stopped: two windows, and the points of the later
meas tran ivdd1 avg i(vm_gen) from=156.5u to=206.5u
meas tran iarr1 avg i(vm_arr) from=156.5u to=206.5u
meas tran ivdd0 avg i(vm_gen) from=106.5u to=156.5u
meas tran iarr0 avg i(vm_arr) from=106.5u to=156.5u
let i_stop_na = (ivdd1 - iarr1) * 1e9
let i_stop_prev_na = (ivdd0 - iarr0) * 1e9
let i_stop_agree_pct = 100 * (i_stop_prev_na - i_stop_na) / i_stop_na
let ig = i(vm_gen) - i(vm_arr)
let n = length(time)
let lo = 1
let hi = -1
let npts = 0
let nflip = 0
let dprev = 0
let i = 1
while i < n
  if (time[i] >= 156.5u) & (time[i] <= 206.5u)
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
let i_stop_lo_na = lo * 1e9
let i_stop_hi_na = hi * 1e9
let i_stop_flips = nflip / (npts - 1)
let i_stop_points = npts
echo "i_stop_na = $&i_stop_na"
echo "i_stop_prev_na = $&i_stop_prev_na"
echo "i_stop_agree_pct = $&i_stop_agree_pct"
echo "i_stop_lo_na = $&i_stop_lo_na"
echo "i_stop_hi_na = $&i_stop_hi_na"
echo "i_stop_flips = $&i_stop_flips"
echo "i_stop_points = $&i_stop_points"
* the rail while the clock is stopped, from 10 us after the entry edge, and before it
let ts0 = te + 10u
meas tran vsmin min v(vret) from=$&ts0 to=206.75u
meas tran vsmax max v(vret) from=$&ts0 to=206.75u
meas tran vemin min v(vret) from=$&te to=$&ts0
let vret_stop_min_mv = vsmin * 1000
let vret_stop_max_mv = vsmax * 1000
let vret_entry_min_mv = vemin * 1000
let floor_mv = floorv * 1000
let ceil_mv = ceilv * 1000
let target_mv = target * 1000
echo "vret_stop_min_mv = $&vret_stop_min_mv"
echo "vret_stop_max_mv = $&vret_stop_max_mv"
echo "vret_entry_min_mv = $&vret_entry_min_mv"
echo "floor_mv = $&floor_mv"
echo "ceil_mv = $&ceil_mv"
echo "target_mv = $&target_mv"
* the rail in the retention that follows the boost
let tj = tb + 10u
let vr = v(vret)
let errmax = -1
let i = 0
while i < n
  if time[i] >= tj
    let e = abs(vr[i] - target)
    if e > errmax
      let errmax = e
    end
  end
  let i = i + 1
end
let rail_err_steps = errmax / step
echo "rail_err_steps = $&rail_err_steps"
meas tran vret_end avg v(vret) from=297.3u to=317.3u
let vret_end_mv = vret_end * 1000
echo "vret_end_mv = $&vret_end_mv"
* every cell's (Q - QB) in the checkerboard's sense (Q = 1 where row + column is even)
let m = 10
let mend = 10
* cells read (a cell whose nodes are missing leaves dq undefined and dqmin at 10)
let ncell = 0
unlet dq
let dq = (v(xa.xc00.q) - v(xa.xc00.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc01.q) - v(xa.xc01.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc02.q) - v(xa.xc02.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc03.q) - v(xa.xc03.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc10.q) - v(xa.xc10.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc11.q) - v(xa.xc11.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc12.q) - v(xa.xc12.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc13.q) - v(xa.xc13.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc20.q) - v(xa.xc20.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc21.q) - v(xa.xc21.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc22.q) - v(xa.xc22.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc23.q) - v(xa.xc23.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc30.q) - v(xa.xc30.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc31.q) - v(xa.xc31.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = -(v(xa.xc32.q) - v(xa.xc32.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
unlet dq
let dq = (v(xa.xc33.q) - v(xa.xc33.qb))
let dqmin = 10
meas tran dqmin min dq from=$&te to=317.3u
if dqmin < 9
  let ncell = ncell + 1
end
if dqmin < m
  let m = dqmin
end
if dq[n - 1] < mend
  let mend = dq[n - 1]
end
* every one of the 16 cells read, or no margin
if ncell = 16
  let bit_margin_mv = m * 1000
  let bit_margin_end_mv = mend * 1000
  echo "bit_margin_mv = $&bit_margin_mv"
  echo "bit_margin_end_mv = $&bit_margin_end_mv"
else
  echo "entry_stop measurement: $&ncell of 16 cells in the record, no margin"
end
.endc
.end
