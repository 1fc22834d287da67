ladder: the retention rail at all 16 trim codes, each on VRET after a transient entry
* For each code 0..15 (the TQ sources' levels altered and the circuit reset, so that every code
* starts from its own operating point: the trim register is loaded while the macro is active and
* the ladder has settled, as the trim procedure waits after each step): active with the bypass on
* for 1.2 us, then the sequencer's entry edge (BYP_N, RETEN and BOOST rise together from one
* source, as the sequencer's one clock edge switches them; BOOST for 12 us: 24 clocks at the
* datasheet's 2 MHz, its shortest), then 200 us of quiescent retention. A 1 us step bound: the
* codes are judged 200 us after the boost, not in the entry (retention and entry_stop follow the
* entry through the sequencer itself, with a fine bound);
* VRET is the mean over the last 10 us, and each code prints when the rail last left 0.1 step
* of that level after the boost (settle_max_us the latest of all; a code not settled before
* the judging window shows it) and how far the mean over 100 to 110 us after the boost lay
* from it (drift_max_mv the largest: the rail's own drift over the last 100 us, which a 20 us
* sleep hid: 16 mV at sf, 70 C, code 15). Load: the 256-cell array on
* VRET, row lines at 0 V, bitlines at their long-sleep level 0 V, VNW on VRET, holding a
* checkerboard. Codes 0 and 15 also give the input stage's headroom in the judging window
* (200 us after the boost) and boosted (the last microsecond of the boost): the tail source's
* and the input
* pair's distance from the edge of saturation, taken as 100 mV (4 Ut at 70 C, the
* weak-inversion saturation voltage of a device at these currents):
*   tail: VDD - V(TAIL) - 0.1
*   pair: min(V(TAIL) - V(D1), V(TAIL) - V(D2)) - 0.1   (each input device's Vds, its diode
*         load below it)
* Gear integration with a 1 us step bound (the retention bench's method).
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
* digital inputs through the kit's buffer, on VDD
vs_tq0 S_TQ0 0 {vdd*tq0}
xb_tq0 S_TQ0 0 0 VTB VTB TQ0 sky130_fd_sc_hd__buf_2
vs_tq1 S_TQ1 0 {vdd*tq1}
xb_tq1 S_TQ1 0 0 VTB VTB TQ1 sky130_fd_sc_hd__buf_2
vs_tq2 S_TQ2 0 {vdd*tq2}
xb_tq2 S_TQ2 0 0 VTB VTB TQ2 sky130_fd_sc_hd__buf_2
vs_tq3 S_TQ3 0 {vdd*tq3}
xb_tq3 S_TQ3 0 0 VTB VTB TQ3 sky130_fd_sc_hd__buf_2
vs_byp S_OFF 0 pwl(0 0 1.2u 0 1.2002u {vdd})
xb_byp S_OFF 0 0 VTB VTB BYP_N sky130_fd_sc_hd__buf_2
xb_ret S_OFF 0 0 VTB VTB RETEN sky130_fd_sc_hd__buf_2
vs_bst S_BST 0 pwl(0 0 1.2u 0 1.2002u {vdd} 13.2u {vdd} 13.2002u 0)
xb_bst S_BST 0 0 VTB VTB BOOST sky130_fd_sc_hd__buf_2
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
.save v(VDD) v(VRET) v(xgen.TAIL) v(xgen.D1) v(xgen.D2)
.control
let vr = vector(16)
let st = vector(16)
let dr = vector(16)
* tail and pair headroom (mV) at code 0 (entries 0 to 3) and code 15 (entries 4 to 7): tail
* quiescent, pair quiescent, tail boosted, pair boosted
let hr = vector(8)
let k = 0
while k < 16
  alterparam code_sel = $&k
  reset
  tran 50n 213.2u 0 1u
  meas tran vk avg v(vret) from=203.2u to=213.2u
  meas tran vmid avg v(vret) from=113.2u to=123.2u
  let vr[k] = vk
  let dr[k] = (vmid - vk) * 1000
  * settling: the last time after the boost ends that the rail is more than 0.1 step from the
  * level it is judged at; the code is judged only if that is before the judging window
  let vv = v(vret)
  let tt = time
  let nk = length(tt)
  let tol = 0.1 * v(vdd)[0] / 30
  let ts = 13.2u
  let i = nk - 1
  while i > 0
    if tt[i] < 13.2u
      break
    end
    if abs(vv[i] - vk) > tol
      let ts = tt[i]
      break
    end
    let i = i - 1
  end
  let st[k] = (ts - 13.2u) * 1e6
  if (k = 0) | (k = 15)
    meas tran vddk avg v(vdd) from=203.2u to=213.2u
    meas tran tailq avg v(xgen.tail) from=203.2u to=213.2u
    meas tran d1q avg v(xgen.d1) from=203.2u to=213.2u
    meas tran d2q avg v(xgen.d2) from=203.2u to=213.2u
    meas tran tailb avg v(xgen.tail) from=12.2u to=13.2u
    meas tran d1b avg v(xgen.d1) from=12.2u to=13.2u
    meas tran d2b avg v(xgen.d2) from=12.2u to=13.2u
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
  echo "code $&k: vret $&vk_mv mV, within 0.1 step of it from $&stk us after the boost, 100 us earlier $&drk mV off"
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
