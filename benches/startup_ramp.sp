startup_ramp: retention entry after the supply ramps from 0 V with every node at 0 V
* VDD (and the buffers' supply) ramps from 0 to its corner value in 10 us; every node of the
* generator and the array starts at 0 V (uic): the reference must start from the ramp itself,
* with nothing preset. The array's cells start with a 20 mV imbalance in the checkerboard's
* sense, so that they power up holding it as the bypass lifts VRET with VDD. Entry comes at
* te = 6 ms, as in the start-up bench: BYP_N, RETEN and BOOST rise together at te from one
* source (the sequencer's one clock edge), BOOST for 12 us, then 160 us of retention. Gear
* with a 2 us step bound. Prints the same figures as the start-up bench, and the tap SEL's
* distance from its code at entry (sel_err_mv), which the tap hold's division sets.
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.param te = 6m
.options klu method=gear
.param tq0 = {trim_code - 2*floor(trim_code/2)}
.param tq1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param tq2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param tq3 = {floor(trim_code/8)}
vdd VDD 0 pwl(0 0 10u {vdd})
vtb VTB 0 pwl(0 0 10u {vdd})
vcode CODE 0 {trim_code}
* digital inputs through the kit's buffer, on VDD
vs_tq0 S_TQ0 0 pwl(0 0 10u {vdd*tq0})
xb_tq0 S_TQ0 0 0 VTB VTB TQ0 sky130_fd_sc_hd__buf_2
vs_tq1 S_TQ1 0 pwl(0 0 10u {vdd*tq1})
xb_tq1 S_TQ1 0 0 VTB VTB TQ1 sky130_fd_sc_hd__buf_2
vs_tq2 S_TQ2 0 pwl(0 0 10u {vdd*tq2})
xb_tq2 S_TQ2 0 0 VTB VTB TQ2 sky130_fd_sc_hd__buf_2
vs_tq3 S_TQ3 0 pwl(0 0 10u {vdd*tq3})
xb_tq3 S_TQ3 0 0 VTB VTB TQ3 sky130_fd_sc_hd__buf_2
vs_byp S_OFF 0 pwl(0 0 {te} 0 {te+0.2n} {vdd})
xb_byp S_OFF 0 0 VTB VTB BYP_N sky130_fd_sc_hd__buf_2
xb_ret S_OFF 0 0 VTB VTB RETEN sky130_fd_sc_hd__buf_2
vs_bst S_BST 0 pwl(0 0 {te} 0 {te+0.2n} {vdd} {te+12u} {vdd} {te+12.0002u} 0)
xb_bst S_BST 0 0 VTB VTB BOOST sky130_fd_sc_hd__buf_2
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
* the checkerboard as a 20 mV imbalance at t = 0
.ic v(xa.xc00.q)=0.02 v(xa.xc00.qb)=0 v(xa.xc01.q)=0 v(xa.xc01.qb)=0.02
+ v(xa.xc02.q)=0.02 v(xa.xc02.qb)=0 v(xa.xc03.q)=0 v(xa.xc03.qb)=0.02
+ v(xa.xc10.q)=0 v(xa.xc10.qb)=0.02 v(xa.xc11.q)=0.02 v(xa.xc11.qb)=0
+ v(xa.xc12.q)=0 v(xa.xc12.qb)=0.02 v(xa.xc13.q)=0.02 v(xa.xc13.qb)=0
+ v(xa.xc20.q)=0.02 v(xa.xc20.qb)=0 v(xa.xc21.q)=0 v(xa.xc21.qb)=0.02
+ v(xa.xc22.q)=0.02 v(xa.xc22.qb)=0 v(xa.xc23.q)=0 v(xa.xc23.qb)=0.02
+ v(xa.xc30.q)=0 v(xa.xc30.qb)=0.02 v(xa.xc31.q)=0.02 v(xa.xc31.qb)=0
+ v(xa.xc32.q)=0 v(xa.xc32.qb)=0.02 v(xa.xc33.q)=0.02 v(xa.xc33.qb)=0
.save v(VDD) v(VRET) v(CODE) v(xgen.G3) v(xgen.SEL) i(vm_gen) i(vm_arr)
.control
* te = 6 ms (the .param above); retention is followed for 160 us after entry
tran 20n 6.16m 0 2u uic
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
meas tran sel_te find v(xgen.sel) at=5.99m
let sel_err_mv = (sel_te - target) * 1000
echo "sel_err_mv = $&sel_err_mv"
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
