retention: the rail through a 2 ms sleep at the trimmed code after a boosted entry
* Active with the bypass on for 1 us, then the sequencer's entry: the bypass opens at 1 us,
* RETEN rises 0.1 us later and BOOST 0.2 us later for 12 us (24 clocks at the datasheet's
* 2 MHz, its shortest), then 2.0018 ms of quiescent retention, at the corner's trim code and again at codes 0 and 15. Load:
* the 256-cell array on VRET, row lines at 0 V, bitlines at their long-sleep level 0 V, VNW on
* VRET, holding a checkerboard (.nodeset and .ic). Gear integration with a 1 us step bound:
* the quiescent loop runs on nanoamps into picofarads and settles over milliseconds, and the
* generator's current is read from the same record, which gear does not ring.
* Prints:
*   rail_err_steps  largest |VRET - (code + 4) VDD / 30| from 10 us after the boost ends to the
*                   end, in steps of VDD / 30, worst of the three codes; per code (suffix _tc
*                   for the trim code, _c0, _c15) the same with t_worst_us, its time after the
*                   boost ends, and the figures below
*   vret_boost_end_mv  the rail as the boost ends (the release starts from it)
*   vret_min_mv, vret_max_mv  the rail's extremes over the whole sleep after the boost
*   vret_entry_min_mv  the rail's minimum from the bypass opening to the boost's end
*   floor_mv, target_mv, vret_end_mv  code less one step, the code, the rail over the last 100 us
*   i_gen_na        at the trim code: the generator's VDD current less what it delivers to
*                   VRET, over the last 100 us; i_gen_mid_na the same 500 us earlier (settling); i_gen_lo_na and
*                   i_gen_hi_na its least and greatest point in the last window, and
*                   i_gen_flips the share of consecutive increments there that reverse sign
*                   (a ringing record reverses at every point: 1)
* [RV-1, RV-2, OP-1]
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
vcode CODE 0 {code_sel}
* digital inputs through the kit's buffer, on VDD
vs_tq0 S_TQ0 0 {vdd*tq0}
xb_tq0 S_TQ0 0 0 VTB VTB TQ0 sky130_fd_sc_hd__buf_2
vs_tq1 S_TQ1 0 {vdd*tq1}
xb_tq1 S_TQ1 0 0 VTB VTB TQ1 sky130_fd_sc_hd__buf_2
vs_tq2 S_TQ2 0 {vdd*tq2}
xb_tq2 S_TQ2 0 0 VTB VTB TQ2 sky130_fd_sc_hd__buf_2
vs_tq3 S_TQ3 0 {vdd*tq3}
xb_tq3 S_TQ3 0 0 VTB VTB TQ3 sky130_fd_sc_hd__buf_2
vs_byp S_BYP 0 pwl(0 0 1u 0 1.0002u {vdd})
xb_byp S_BYP 0 0 VTB VTB BYP_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 1.1u 0 1.1002u {vdd})
xb_ret S_RET 0 0 VTB VTB RETEN sky130_fd_sc_hd__buf_2
vs_bst S_BST 0 pwl(0 0 1.2u 0 1.2002u {vdd} 13.2u {vdd} 13.2002u 0)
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
.save v(VDD) v(VRET) v(CODE) i(vm_gen) i(vm_arr)
.control
* boost ends at 13.2 us; the rail is judged from 23.2 us; the sleep ends at 2.015 ms
let tb = 13.2u
let tj = 23.2u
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
  tran 0.1u 2.015m 0 1u
  let vd = v(vdd)[0]
  let code = v(code)[0]
  let target = (code + 4) * vd / 30
  let step = vd / 30
  let floorv = target - step
  meas tran ventmin min v(vret) from=1u to=13.2u
  meas tran vbend find v(vret) at=13.2u
  meas tran vslmin min v(vret) from=13.2u to=2.015m
  meas tran vslmax max v(vret) from=13.2u to=2.015m
  meas tran vret_end avg v(vret) from=1.915m to=2.015m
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
  echo "vret_entry_min_mv_$sfx = $&vret_entry_min_mv"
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
    meas tran ivdd avg i(vm_gen) from=1.915m to=2.015m
    meas tran iarr avg i(vm_arr) from=1.915m to=2.015m
    meas tran ivdd_mid avg i(vm_gen) from=1.415m to=1.515m
    meas tran iarr_mid avg i(vm_arr) from=1.415m to=1.515m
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
      if time[i] >= 1.915m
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
