loop: phase margin of the retention generator's loop, opened at VFB
* The loop is opened at the generator's sense input VFB (tied to VRET one level up) by the
* usual fixture on the bench side: a very large inductor from VRET to VFB closes the loop for
* the operating point and opens it for every frequency of interest, and a very large capacitor
* feeds the test signal into VFB. VFB is a gate (the OTA's input device), so VRET sees no load
* from the opened side and the return ratio is T = -v(VRET) / v(VFB). In retention (bypass off,
* RETEN = 1) at codes 0 and 15 and at both bias levels (BOOST = 0 quiescent, 1 boosted), with
* the array's retention load at the corner: the 256-cell array on VRET, row lines at 0 V,
* bitlines at their long-sleep level 0 V, VNW on VRET, holding a checkerboard.
* Prints the phase margin of each case, the worst of the four (pm_deg), the unity-gain
* frequency at code 15 (ugf_khz, quiescent; ugf15_boost_khz, boosted) and the loop's gain at
* 1 Hz. Before each AC analysis an operating point prints whether the array holds its
* checkerboard (held: the lesser |Q - QB| / VRET of two cells at opposite corners; at least
* 0.5 holds; array_held_min the least over the cases). A case below 0.5 is still judged, with
* the array at the state that the operating point found, and says so: at sf, 70 C, code 0
* (147 mV) the cell holds no state (a transient from the checkerboard: Q fell from 115 mV at
* 100 us to 33 mV at 300 us), so there the monostable array is the load. The same operating
* points give the input stage's headroom, quiescent and boosted, at codes 0 and 15: the tail
* source's and the pair's distance from the edge of saturation, taken as 100 mV (4 Ut at
* 70 C): tail VDD - V(TAIL) - 0.1, pair min(V(TAIL) - V(D1), V(TAIL) - V(D2)) - 0.1
* (tail_headroom15_boost_mv and the like). [OP-1, LM-1, LM-4]
* the trim table: every corner names its process's code, although this bench sets its own
.include $ROOT/model/trim_codes.spice
.option gmin=1e-15
.param code_sel = 0
.param bst_sel = 0
.param tq0 = {code_sel - 2*floor(code_sel/2)}
.param tq1 = {floor(code_sel/2) - 2*floor(code_sel/4)}
.param tq2 = {floor(code_sel/4) - 2*floor(code_sel/8)}
.param tq3 = {floor(code_sel/8)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
* digital inputs through the kit's buffer, on VDD: retention, bypass off
vs_tq0 S_TQ0 0 {vdd*tq0}
xb_tq0 S_TQ0 0 0 VTB VTB TQ0 sky130_fd_sc_hd__buf_2
vs_tq1 S_TQ1 0 {vdd*tq1}
xb_tq1 S_TQ1 0 0 VTB VTB TQ1 sky130_fd_sc_hd__buf_2
vs_tq2 S_TQ2 0 {vdd*tq2}
xb_tq2 S_TQ2 0 0 VTB VTB TQ2 sky130_fd_sc_hd__buf_2
vs_tq3 S_TQ3 0 {vdd*tq3}
xb_tq3 S_TQ3 0 0 VTB VTB TQ3 sky130_fd_sc_hd__buf_2
vs_byp S_BYP 0 {vdd}
xb_byp S_BYP 0 0 VTB VTB BYP_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 {vdd}
xb_ret S_RET 0 0 VTB VTB RETEN sky130_fd_sc_hd__buf_2
vs_bst S_BST 0 {vdd*bst_sel}
xb_bst S_BST 0 0 VTB VTB BOOST sky130_fd_sc_hd__buf_2
* the generator with its loop opened at VFB (fixture: bench side only)
xgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VFB VDD 0 retgen
lbrk VRET VFB 1e15
cinj VINJ VFB 1
vinj VINJ 0 dc 0 ac 1
* the array's retention load
* the array as its retention load: the 16 tiles see the same nodes (every bit and row line
* at 0 V, the rail, VNW on the rail) and hold the same local checkerboard, so with no mismatch
* drawn they carry the same currents and charges: one tile4x4, with 15 times its supply
* current drawn from the rail beside it (fmul_a), is the array exactly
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
* the generator's own nodes near their retention levels, so that the operating point is found
* by Newton from this guess and the array keeps the checkerboard of its .nodeset
.nodeset v(xgen.T1)={1*vdd/30} v(xgen.T2)={2*vdd/30} v(xgen.T3)={3*vdd/30} v(xgen.T4)={4*vdd/30}
+ v(xgen.T5)={5*vdd/30} v(xgen.T6)={6*vdd/30} v(xgen.T7)={7*vdd/30} v(xgen.T8)={8*vdd/30}
+ v(xgen.T9)={9*vdd/30} v(xgen.T10)={10*vdd/30} v(xgen.T11)={11*vdd/30} v(xgen.T12)={12*vdd/30}
+ v(xgen.T13)={13*vdd/30} v(xgen.T14)={14*vdd/30} v(xgen.T15)={15*vdd/30} v(xgen.T16)={16*vdd/30}
+ v(xgen.T17)={17*vdd/30} v(xgen.T18)={18*vdd/30} v(xgen.T19)={19*vdd/30} v(xgen.T20)={20*vdd/30}
+ v(xgen.T21)={21*vdd/30} v(xgen.T22)={22*vdd/30} v(xgen.T23)={23*vdd/30} v(xgen.T24)={24*vdd/30}
+ v(xgen.T25)={25*vdd/30} v(xgen.T26)={26*vdd/30} v(xgen.T27)={27*vdd/30} v(xgen.T28)={28*vdd/30}
+ v(xgen.T29)={29*vdd/30}
.nodeset v(xgen.SEL)={(code_sel+4)*vdd/30} v(VRET)={(code_sel+4)*vdd/30} v(VFB)={(code_sel+4)*vdd/30}
* Newton from the .nodeset needs more than the default 100 iterations at ss, 0 C, code 15; when
* it runs out, ngspice falls back on gmin stepping, which drops the .nodeset, and every cell
* then sits at its metastable point (Q = QB = 0.28 V) drawing about 3 nA from VRET
.options itl1=2000
.save v(VRET) v(VFB) v(VDD) v(xgen.TAIL) v(xgen.D1) v(xgen.D2) v(xa.xc00.q) v(xa.xc00.qb) v(xa.xc33.q) v(xa.xc33.qb)
.control
* cases: 0 code 0 quiescent, 1 code 15 quiescent, 2 code 0 boosted, 3 code 15 boosted
let pm = vector(4)
let ugf = vector(4)
let a1 = vector(4)
let held = vector(4)
let hrt = vector(4)
let hrp = vector(4)
let n = 0
while n < 4
  let c = 15 * (n - 2 * floor(n / 2))
  let b = floor(n / 2)
  alterparam code_sel = $&c
  alterparam bst_sel = $&b
  reset
  op
  let h1 = abs(v(xa.xc00.q) - v(xa.xc00.qb)) / v(vret)
  let h2 = abs(v(xa.xc33.q) - v(xa.xc33.qb)) / v(vret)
  let held[n] = h1
  let hrt[n] = (v(vdd) - v(xgen.tail) - 0.1) * 1000
  let dmax = v(xgen.d1)
  if v(xgen.d2) > v(xgen.d1)
    let dmax = v(xgen.d2)
  end
  let hrp[n] = (v(xgen.tail) - dmax - 0.1) * 1000
  if h2 < h1
    let held[n] = h2
  end
  ac dec 20 1 100meg
  let tl = -v(vret) / v(vfb)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let a1[n] = tdb[0]
  if tdb[0] > 0
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=fu
    * the return ratio's phase is 0 at DC in a negative-feedback loop: refer it to the
    * nearest multiple of 360 at the lowest frequency before taking 180 + phase
    let ph0 = tph[0]
    let pm[n] = 180 + phu - 360 * floor((ph0 + 180) / 360)
    let ugf[n] = fu / 1000
  else
    * no unity-gain crossing: the loop's gain is below 1 at every frequency, so it does not
    * regulate at this operating point; its margin is reported as 0
    let pm[n] = 0
    let ugf[n] = 0
    echo "case code $&c boost $&b: loop gain below 1 at 1 Hz, no regulation"
  end
  let heldn = held[n]
  if held[n] < 0.5
    echo "case code $&c boost $&b: the array does not hold its checkerboard (held $&heldn)"
  end
  let pmn = pm[n]
  let fun = ugf[n]
  let a1n = a1[n]
  echo "case code $&c boost $&b: pm $&pmn deg, ugf $&fun kHz, gain at 1 Hz $&a1n dB"
  let n = n + 1
end
let pm0_deg = pm[0]
let pm15_deg = pm[1]
let pm0_boost_deg = pm[2]
let pm15_boost_deg = pm[3]
let pm_deg = vecmin(pm)
let ugf_khz = ugf[1]
let ugf15_boost_khz = ugf[3]
let ugf0_khz = ugf[0]
let gain1hz_min_db = vecmin(a1)
let array_held_min = vecmin(held)
let tail_headroom0_mv = hrt[0]
let tail_headroom15_mv = hrt[1]
let tail_headroom0_boost_mv = hrt[2]
let tail_headroom15_boost_mv = hrt[3]
let pair_headroom0_mv = hrp[0]
let pair_headroom15_mv = hrp[1]
let pair_headroom0_boost_mv = hrp[2]
let pair_headroom15_boost_mv = hrp[3]
echo "pm0_deg = $&pm0_deg"
echo "pm15_deg = $&pm15_deg"
echo "pm0_boost_deg = $&pm0_boost_deg"
echo "pm15_boost_deg = $&pm15_boost_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "ugf15_boost_khz = $&ugf15_boost_khz"
echo "ugf0_khz = $&ugf0_khz"
echo "gain1hz_min_db = $&gain1hz_min_db"
echo "array_held_min = $&array_held_min"
echo "tail_headroom0_mv = $&tail_headroom0_mv"
echo "tail_headroom15_mv = $&tail_headroom15_mv"
echo "tail_headroom0_boost_mv = $&tail_headroom0_boost_mv"
echo "tail_headroom15_boost_mv = $&tail_headroom15_boost_mv"
echo "pair_headroom0_mv = $&pair_headroom0_mv"
echo "pair_headroom15_mv = $&pair_headroom15_mv"
echo "pair_headroom0_boost_mv = $&pair_headroom0_boost_mv"
echo "pair_headroom15_boost_mv = $&pair_headroom15_boost_mv"
.endc
.end
