startup: retention entry with the generator's bias started from its zero-current state
* The reference starts at t = 0 from the zero-current state (.ic below: mirror gate at VDD,
* nMOS lines at VSS); the ladder and the hold capacitor start from the operating point. The
* reference overshoots and then settles within about 1 ms at tt and 5 ms at ss_cold (its
* long-channel gates), well inside the power-up wait that the ladder needs in any case. The
* synthesised sequencer (cell seq) drives the generator as in the macro: CLK at 2 MHz (the
* datasheet's entry clock) through a sky130_fd_sc_hd__clkbuf_16, RST_N, RET and TRIM through
* sky130_fd_sc_hd__buf_2, pgate on PG_N. RST_N rises at 0.5 us, edges 1 to 8 count the wake,
* edge 9 (4.75 us) loads TRIM, and the host stops the clock while active. It restarts with the
* entry edge at te = 6 ms (RET raised 0.25 us before it): BYP_N, RETEN and BOOST switch at that
* edge, BOOST falls at the 24th edge after it (te + 12 us), and the clock stops after 26 edges;
* then 160 us of retention in all. Load: the 256-cell array on VRET, row lines at 0 V, bitlines held
* at 0 V (the long-sleep level), VNW on VRET, holding a checkerboard (.nodeset and .ic below;
* without them the symmetric cells sit at their metastable point and draw about 5 uA). Gear
* integration, so that the generator's current is read from a record that does not ring.
* Judged: t_settle_us at most 10 (row generator_startup), every corner.
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.param te = 6m
.options klu method=gear
.param tq0 = {trim_code - 2*floor(trim_code/2)}
.param tq1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param tq2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param tq3 = {floor(trim_code/8)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
vcode CODE 0 {trim_code}
* the sequencer's pins as the macro's host drives them: CLK through a clock buffer, the rest
* through the kit's buffer, on the bench's supply; EN and WE low (no access)
vs_clk S_CLK 0 pwl(0 0 0.75u 0 0.7502u {vdd} 1u {vdd} 1.0002u 0 
+ 1.25u 0 1.2502u {vdd} 1.5u {vdd} 1.5002u 0 1.75u 0 1.7502u {vdd} 2u {vdd} 2.0002u 0 
+ 2.25u 0 2.2502u {vdd} 2.5u {vdd} 2.5002u 0 2.75u 0 2.7502u {vdd} 3u {vdd} 3.0002u 0 
+ 3.25u 0 3.2502u {vdd} 3.5u {vdd} 3.5002u 0 3.75u 0 3.7502u {vdd} 4u {vdd} 4.0002u 0 
+ 4.25u 0 4.2502u {vdd} 4.5u {vdd} 4.5002u 0 4.75u 0 4.7502u {vdd} 5u {vdd} 5.0002u 0 
+ 6000u 0 6000.0002u {vdd} 6000.25u {vdd} 6000.2502u 0 
+ 6000.5u 0 6000.5002u {vdd} 6000.75u {vdd} 6000.7502u 0 
+ 6001u 0 6001.0002u {vdd} 6001.25u {vdd} 6001.2502u 0 
+ 6001.5u 0 6001.5002u {vdd} 6001.75u {vdd} 6001.7502u 0 
+ 6002u 0 6002.0002u {vdd} 6002.25u {vdd} 6002.2502u 0 
+ 6002.5u 0 6002.5002u {vdd} 6002.75u {vdd} 6002.7502u 0 
+ 6003u 0 6003.0002u {vdd} 6003.25u {vdd} 6003.2502u 0 
+ 6003.5u 0 6003.5002u {vdd} 6003.75u {vdd} 6003.7502u 0 
+ 6004u 0 6004.0002u {vdd} 6004.25u {vdd} 6004.2502u 0 
+ 6004.5u 0 6004.5002u {vdd} 6004.75u {vdd} 6004.7502u 0 
+ 6005u 0 6005.0002u {vdd} 6005.25u {vdd} 6005.2502u 0 
+ 6005.5u 0 6005.5002u {vdd} 6005.75u {vdd} 6005.7502u 0 
+ 6006u 0 6006.0002u {vdd} 6006.25u {vdd} 6006.2502u 0 
+ 6006.5u 0 6006.5002u {vdd} 6006.75u {vdd} 6006.7502u 0 
+ 6007u 0 6007.0002u {vdd} 6007.25u {vdd} 6007.2502u 0 
+ 6007.5u 0 6007.5002u {vdd} 6007.75u {vdd} 6007.7502u 0 
+ 6008u 0 6008.0002u {vdd} 6008.25u {vdd} 6008.2502u 0 
+ 6008.5u 0 6008.5002u {vdd} 6008.75u {vdd} 6008.7502u 0 
+ 6009u 0 6009.0002u {vdd} 6009.25u {vdd} 6009.2502u 0 
+ 6009.5u 0 6009.5002u {vdd} 6009.75u {vdd} 6009.7502u 0 
+ 6010u 0 6010.0002u {vdd} 6010.25u {vdd} 6010.2502u 0 
+ 6010.5u 0 6010.5002u {vdd} 6010.75u {vdd} 6010.7502u 0 
+ 6011u 0 6011.0002u {vdd} 6011.25u {vdd} 6011.2502u 0 
+ 6011.5u 0 6011.5002u {vdd} 6011.75u {vdd} 6011.7502u 0 
+ 6012u 0 6012.0002u {vdd} 6012.25u {vdd} 6012.2502u 0 
+ 6012.5u 0 6012.5002u {vdd} 6012.75u {vdd} 6012.7502u 0 
+ 6013u 0 6013.0002u {vdd} 6013.25u {vdd} 6013.2502u 0)
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16
vs_rst S_RST 0 pwl(0 0 0.5u 0 0.5002u {vdd})
xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 {te-250n} 0 {te-249.8n} {vdd})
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
vbrk BRK 0 pwl(0 0 6000u 0 6000.02u 1m 6000.04u 0 6000.06u 1m 6000.08u 0 6000.1u 1m 6000.12u 0
+ 6000.14u 1m 6000.16u 0 6000.18u 1m 6000.2u 0 6000.22u 1m 6000.24u 0 6000.26u 1m 6000.28u 0
+ 6000.3u 1m 6000.32u 0 6000.34u 1m 6000.36u 0 6000.38u 1m 6000.4u 0 6000.42u 1m 6000.44u 0
+ 6000.46u 1m 6000.48u 0 6000.5u 1m 6000.52u 0 6000.54u 1m 6000.56u 0 6000.58u 1m 6000.6u 0
+ 6000.62u 1m 6000.64u 0 6000.66u 1m 6000.68u 0 6000.7u 1m 6000.72u 0 6000.74u 1m 6000.76u 0
+ 6000.78u 1m 6000.8u 0 6000.82u 1m 6000.84u 0 6000.86u 1m 6000.88u 0 6000.9u 1m 6000.92u 0
+ 6000.94u 1m 6000.96u 0 6000.98u 1m 6001u 0 6001.02u 1m 6001.04u 0 6001.06u 1m 6001.08u 0
+ 6001.1u 1m 6001.12u 0 6001.14u 1m 6001.16u 0 6001.18u 1m 6001.2u 0 6001.22u 1m 6001.24u 0
+ 6001.26u 1m 6001.28u 0 6001.3u 1m 6001.32u 0 6001.34u 1m 6001.36u 0 6001.38u 1m 6001.4u 0
+ 6001.42u 1m 6001.44u 0 6001.46u 1m 6001.48u 0 6001.5u 1m 6001.52u 0 6001.54u 1m 6001.56u 0
+ 6001.58u 1m 6001.6u 0 6001.62u 1m 6001.64u 0 6001.66u 1m 6001.68u 0 6001.7u 1m 6001.72u 0
+ 6001.74u 1m 6001.76u 0 6001.78u 1m 6001.8u 0 6001.82u 1m 6001.84u 0 6001.86u 1m 6001.88u 0
+ 6001.9u 1m 6001.92u 0 6001.94u 1m 6001.96u 0 6001.98u 1m 6002u 0 6002.02u 1m 6002.04u 0
+ 6002.06u 1m 6002.08u 0 6002.1u 1m 6002.12u 0 6002.14u 1m 6002.16u 0 6002.18u 1m 6002.2u 0
+ 6002.22u 1m 6002.24u 0 6002.26u 1m 6002.28u 0 6002.3u 1m 6002.32u 0 6002.34u 1m 6002.36u 0
+ 6002.38u 1m 6002.4u 0 6002.42u 1m 6002.44u 0 6002.46u 1m 6002.48u 0 6002.5u 1m 6002.52u 0
+ 6002.54u 1m 6002.56u 0 6002.58u 1m 6002.6u 0 6002.62u 1m 6002.64u 0 6002.66u 1m 6002.68u 0
+ 6002.7u 1m 6002.72u 0 6002.74u 1m 6002.76u 0 6002.78u 1m 6002.8u 0 6002.82u 1m 6002.84u 0
+ 6002.86u 1m 6002.88u 0 6002.9u 1m 6002.92u 0 6002.94u 1m 6002.96u 0 6002.98u 1m 6003u 0
+ 6003.02u 1m 6003.04u 0 6003.06u 1m 6003.08u 0 6003.1u 1m 6003.12u 0 6003.14u 1m 6003.16u 0
+ 6003.18u 1m 6003.2u 0 6003.22u 1m 6003.24u 0 6003.26u 1m 6003.28u 0 6003.3u 1m 6003.32u 0
+ 6003.34u 1m 6003.36u 0 6003.38u 1m 6003.4u 0 6003.42u 1m 6003.44u 0 6003.46u 1m 6003.48u 0
+ 6003.5u 1m 6003.52u 0 6003.54u 1m 6003.56u 0 6003.58u 1m 6003.6u 0 6003.62u 1m 6003.64u 0
+ 6003.66u 1m 6003.68u 0 6003.7u 1m 6003.72u 0 6003.74u 1m 6003.76u 0 6003.78u 1m 6003.8u 0
+ 6003.82u 1m 6003.84u 0 6003.86u 1m 6003.88u 0 6003.9u 1m 6003.92u 0 6003.94u 1m 6003.96u 0
+ 6003.98u 1m 6004u 0 6004.02u 1m 6004.04u 0 6004.06u 1m 6004.08u 0 6004.1u 1m 6004.12u 0
+ 6004.14u 1m 6004.16u 0 6004.18u 1m 6004.2u 0 6004.22u 1m 6004.24u 0 6004.26u 1m 6004.28u 0
+ 6004.3u 1m 6004.32u 0 6004.34u 1m 6004.36u 0 6004.38u 1m 6004.4u 0 6004.42u 1m 6004.44u 0
+ 6004.46u 1m 6004.48u 0 6004.5u 1m 6004.52u 0 6004.54u 1m 6004.56u 0 6004.58u 1m 6004.6u 0
+ 6004.62u 1m 6004.64u 0 6004.66u 1m 6004.68u 0 6004.7u 1m 6004.72u 0 6004.74u 1m 6004.76u 0
+ 6004.78u 1m 6004.8u 0 6004.82u 1m 6004.84u 0 6004.86u 1m 6004.88u 0 6004.9u 1m 6004.92u 0
+ 6004.94u 1m 6004.96u 0 6004.98u 1m 6005u 0 6005.02u 1m 6005.04u 0 6005.06u 1m 6005.08u 0
+ 6005.1u 1m 6005.12u 0 6005.14u 1m 6005.16u 0 6005.18u 1m 6005.2u 0 6005.22u 1m 6005.24u 0
+ 6005.26u 1m 6005.28u 0 6005.3u 1m 6005.32u 0 6005.34u 1m 6005.36u 0 6005.38u 1m 6005.4u 0
+ 6005.42u 1m 6005.44u 0 6005.46u 1m 6005.48u 0 6005.5u 1m 6005.52u 0 6005.54u 1m 6005.56u 0
+ 6005.58u 1m 6005.6u 0 6005.62u 1m 6005.64u 0 6005.66u 1m 6005.68u 0 6005.7u 1m 6005.72u 0
+ 6005.74u 1m 6005.76u 0 6005.78u 1m 6005.8u 0 6005.82u 1m 6005.84u 0 6005.86u 1m 6005.88u 0
+ 6005.9u 1m 6005.92u 0 6005.94u 1m 6005.96u 0 6005.98u 1m 6006u 0 6006.02u 1m 6006.04u 0
+ 6006.06u 1m 6006.08u 0 6006.1u 1m 6006.12u 0 6006.14u 1m 6006.16u 0 6006.18u 1m 6006.2u 0
+ 6006.22u 1m 6006.24u 0 6006.26u 1m 6006.28u 0 6006.3u 1m 6006.32u 0 6006.34u 1m 6006.36u 0
+ 6006.38u 1m 6006.4u 0 6006.42u 1m 6006.44u 0 6006.46u 1m 6006.48u 0 6006.5u 1m 6006.52u 0
+ 6006.54u 1m 6006.56u 0 6006.58u 1m 6006.6u 0 6006.62u 1m 6006.64u 0 6006.66u 1m 6006.68u 0
+ 6006.7u 1m 6006.72u 0 6006.74u 1m 6006.76u 0 6006.78u 1m 6006.8u 0 6006.82u 1m 6006.84u 0
+ 6006.86u 1m 6006.88u 0 6006.9u 1m 6006.92u 0 6006.94u 1m 6006.96u 0 6006.98u 1m 6007u 0
+ 6007.02u 1m 6007.04u 0 6007.06u 1m 6007.08u 0 6007.1u 1m 6007.12u 0 6007.14u 1m 6007.16u 0
+ 6007.18u 1m 6007.2u 0 6007.22u 1m 6007.24u 0 6007.26u 1m 6007.28u 0 6007.3u 1m 6007.32u 0
+ 6007.34u 1m 6007.36u 0 6007.38u 1m 6007.4u 0 6007.42u 1m 6007.44u 0 6007.46u 1m 6007.48u 0
+ 6007.5u 1m 6007.52u 0 6007.54u 1m 6007.56u 0 6007.58u 1m 6007.6u 0 6007.62u 1m 6007.64u 0
+ 6007.66u 1m 6007.68u 0 6007.7u 1m 6007.72u 0 6007.74u 1m 6007.76u 0 6007.78u 1m 6007.8u 0
+ 6007.82u 1m 6007.84u 0 6007.86u 1m 6007.88u 0 6007.9u 1m 6007.92u 0 6007.94u 1m 6007.96u 0
+ 6007.98u 1m 6008u 0)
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
* the reference's zero-current state
.ic v(xgen.BP)={vdd} v(xgen.BPB)={vdd} v(xgen.G3)=0 v(xgen.G)=0 v(xgen.X)=0
.save v(VDD) v(VRET) v(CODE) v(xgen.G3) v(xgen.SEL) i(vm_gen) i(vm_arr)
.control
* te = 6 ms (the .param above); retention is followed for 160 us after entry
tran 20n 6.16m 0 2u
let te = 6m
let vd = v(vdd)[length(time) - 1]
let code = v(code)[0]
let target = (code + 4) * vd / 30
let step = vd / 30
let floorv = target - step
* the reference's nMOS bias line G3 at entry beside its level at the end: equal when the
* reference has started and settled before entry; near 0 when it has not started
meas tran g3_entry find v(xgen.g3) at=5.99m
meas tran g3_end avg v(xgen.g3) from=6.15m to=6.16m
let g3_entry_mv = g3_entry * 1000
let g3_end_mv = g3_end * 1000
echo "g3_entry_mv = $&g3_entry_mv"
echo "g3_end_mv = $&g3_end_mv"
* settling: last time after the bypass opens that the rail is more than one step from its code
let err = abs(v(vret) - target) - step
let n = length(time)
let i = n - 1
let tlast = te
while i > 0
  if time[i] < te
    break
  end
  if err[i] > 0
    let tlast = time[i]
    break
  end
  let i = i - 1
end
let t_settle_us = (tlast - te) * 1e6
echo "t_settle_us = $&t_settle_us"
meas tran vret_min min v(vret) from=6m to=6.16m
let vret_min_mv = vret_min * 1000
let floor_mv = floorv * 1000
let target_mv = target * 1000
echo "vret_min_mv = $&vret_min_mv"
echo "floor_mv = $&floor_mv"
echo "target_mv = $&target_mv"
meas tran vret_end avg v(vret) from=6.15m to=6.16m
let vret_end_mv = vret_end * 1000
echo "vret_end_mv = $&vret_end_mv"
* the block's own supply current in retention: its VDD current less what it delivers to VRET
meas tran ivdd avg i(vm_gen) from=6.15m to=6.16m
meas tran iarr avg i(vm_arr) from=6.15m to=6.16m
let i_gen_na = (ivdd - iarr) * 1e9
let i_load_na = iarr * 1e9
echo "i_gen_na = $&i_gen_na"
* the same 20 us earlier: 160 us after entry the current is still settling (the settled
* figure is the retention bench's, 2 ms after entry); i_gen_settle_pct is the change between
* the two windows against the later, and a settled record is within 5 %
meas tran ivdd_prev avg i(vm_gen) from=6.13m to=6.14m
meas tran iarr_prev avg i(vm_arr) from=6.13m to=6.14m
let i_gen_prev_na = (ivdd_prev - iarr_prev) * 1e9
let i_gen_settle_pct = 100 * (i_gen_prev_na - i_gen_na) / i_gen_na
echo "i_gen_prev_na = $&i_gen_prev_na"
echo "i_gen_settle_pct = $&i_gen_settle_pct"
echo "i_load_na = $&i_load_na"
* its points over the last 50 us: least, greatest, and the share of consecutive increments that
* reverse sign (a ringing record reverses at every point: 1)
let ig = i(vm_gen) - i(vm_arr)
let nn = length(time)
let lo = 1
let hi = -1
let npts = 0
let nflip = 0
let dprev = 0
let j = 1
while j < nn
  if time[j] >= 6.11m
    if ig[j] < lo
      let lo = ig[j]
    end
    if ig[j] > hi
      let hi = ig[j]
    end
    let d = ig[j] - ig[j - 1]
    if npts > 0
      if d * dprev < 0
        let nflip = nflip + 1
      end
    end
    let dprev = d
    let npts = npts + 1
  end
  let j = j + 1
end
let i_gen_lo_na = lo * 1e9
let i_gen_hi_na = hi * 1e9
let i_gen_flips = nflip / (npts - 1)
echo "i_gen_lo_na = $&i_gen_lo_na"
echo "i_gen_hi_na = $&i_gen_hi_na"
echo "i_gen_flips = $&i_gen_flips"
.endc
.end
