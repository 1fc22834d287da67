retpath: RET against an access and a trim load at the entry edge, and RET = 0 at the wake edge
* The sequencer (build/seq/seq.spice, the kit's hd cells as transistors) with the blocks that
* its outputs and the clock pin really drive: timing (its RDQ/WRQ latches close at CLK rising),
* the decoder (address latches on CLK), sixteen write drivers (each 2.52 um of CLK gate) with
* their precharge, and pgate on PG_N. Every input comes from a PWL source through a
* sky130_fd_sc_hd__buf_2 on the bench's supply, CLK through a sky130_fd_sc_hd__clkbuf_16, as
* in the macro benches; 0.2 ns source edges.
* Sequence: RST_N rises at 0.5 us and the clock runs the counted wake at 2 MHz (edges 1 to 8;
* RDY rises at edge 8). An access (a write if we_e = 1, else a read) and TRIM = 5 are
* presented 3 ns before edge 8, where RDY is still 0: nothing may start and the trim register
* must keep its reset code 15. Edge 9 takes the access and loads 5. Edge 10 is the entry
* edge: the access stays presented, TRIM turns to 10 (every bit flipped) 3 ns before it, and
* RET rises tsu_ret before it: RET must win, so no access may start, TQ must stay 5, and RDY
* must fall.
* Figures (ns, at VDD/2, edge 10):
*   at the datasheet's 3 ns: d_clk_pin (CLK source to CLK pin), d_clk_latch (CLK pin to CLKB,
*   which closes timing's qualifier latches), d_ret_pin (RET source to RET pin), d_ret_wrq and
*   d_ret_rdq (RET pin to WRQ or RDQ falling), s_wrq and s_rdq (WRQ or RDQ falling to CLKB
*   falling: the slack at the latch), d_ret_tload (RET pin to the trim register's clock-gate
*   enable falling, write case), s_tload (that to CLK at its pin), fails_3ns_wr, fails_3ns_rd
*   (checks failed at 3 ns; one check is that the trim register's gated clock stays low);
*   tsu_min_ns_wr, tsu_min_ns_rd: the least RET setup at which every check holds, by bisection
*   (from [0, 3] ns if 3 ns holds, else from [3, 8] ns) in five halvings, so to 0.09 ns or
*   0.16 ns (negative margin_ns: the datasheet's setup does not hold).
* Wake: edges 11 to 34 count the boosted entry at 2 MHz; edges 35 to 39 come at 10 MHz with
* RET held 1 (the sequencer must stay in retention, its gated clock low); RET falls tsu_wake
* before edge 40, which must wake it (PG_N falls before edge 41), SLEEP falls at edge 44 and RDY
* rises at edge 48 (4 + 4 clocks at 2 MHz), TQ still 5. fails_3ns_wake, d_ret_ren (RET pin
* falling to the sequencer's clock-gate enable rising), s_ren (that to CLK at its pin),
* d_clk_gclk_wake (CLK pin to the gated clock, edge 40), d_clk_gclk and d_clk_tclk (CLK pin to
* the gated clock and to the trim register's clock at the load, edge 9; what RET, TRIM and
* their sources must be held past CLK grows with them); tsu_min_ns_wake by three halvings
* (to 0.38 ns); margin_ns = 3 - the largest of the three least setups.
* Each entry run is one transient of 5.65 us, each wake run 21.95 us, gear: under trapezoidal
* integration a counter bit rang at the gated clock's edge and the entry counted 20 clocks.
* The 10 ns step bound is cut at every source edge by its breakpoints.
.include $ROOT/model/trim_codes.spice
.param tsu_ret=3 we_e=1 tsu_wake=3
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
vs_clk S_CLK 0 pwl(0 0
+ 750n 0 750.2n {vdd} 1000n {vdd} 1000.2n 0 1250n 0 1250.2n {vdd} 1500n {vdd} 1500.2n 0
+ 1750n 0 1750.2n {vdd} 2000n {vdd} 2000.2n 0 2250n 0 2250.2n {vdd} 2500n {vdd} 2500.2n 0
+ 2750n 0 2750.2n {vdd} 3000n {vdd} 3000.2n 0 3250n 0 3250.2n {vdd} 3500n {vdd} 3500.2n 0
+ 3750n 0 3750.2n {vdd} 4000n {vdd} 4000.2n 0 4250n 0 4250.2n {vdd} 4500n {vdd} 4500.2n 0
+ 4550n 0 4550.2n {vdd} 4600n {vdd} 4600.2n 0 4850n 0 4850.2n {vdd} 5100n {vdd} 5100.2n 0
+ 5350n 0 5350.2n {vdd} 5600n {vdd} 5600.2n 0 5850n 0 5850.2n {vdd} 6100n {vdd} 6100.2n 0
+ 6350n 0 6350.2n {vdd} 6600n {vdd} 6600.2n 0 6850n 0 6850.2n {vdd} 7100n {vdd} 7100.2n 0
+ 7350n 0 7350.2n {vdd} 7600n {vdd} 7600.2n 0 7850n 0 7850.2n {vdd} 8100n {vdd} 8100.2n 0
+ 8350n 0 8350.2n {vdd} 8600n {vdd} 8600.2n 0 8850n 0 8850.2n {vdd} 9100n {vdd} 9100.2n 0
+ 9350n 0 9350.2n {vdd} 9600n {vdd} 9600.2n 0 9850n 0 9850.2n {vdd} 10100n {vdd} 10100.2n 0
+ 10350n 0 10350.2n {vdd} 10600n {vdd} 10600.2n 0 10850n 0 10850.2n {vdd} 11100n {vdd} 11100.2n 0
+ 11350n 0 11350.2n {vdd} 11600n {vdd} 11600.2n 0 11850n 0 11850.2n {vdd} 12100n {vdd} 12100.2n 0
+ 12350n 0 12350.2n {vdd} 12600n {vdd} 12600.2n 0 12850n 0 12850.2n {vdd} 13100n {vdd} 13100.2n 0
+ 13350n 0 13350.2n {vdd} 13600n {vdd} 13600.2n 0 13850n 0 13850.2n {vdd} 14100n {vdd} 14100.2n 0
+ 14350n 0 14350.2n {vdd} 14600n {vdd} 14600.2n 0 14850n 0 14850.2n {vdd} 15100n {vdd} 15100.2n 0
+ 15350n 0 15350.2n {vdd} 15600n {vdd} 15600.2n 0 15850n 0 15850.2n {vdd} 16100n {vdd} 16100.2n 0
+ 16350n 0 16350.2n {vdd} 16600n {vdd} 16600.2n 0 16850n 0 16850.2n {vdd} 17100n {vdd} 17100.2n 0
+ 17200n 0 17200.2n {vdd} 17250n {vdd} 17250.2n 0 17300n 0 17300.2n {vdd} 17350n {vdd} 17350.2n 0
+ 17400n 0 17400.2n {vdd} 17450n {vdd} 17450.2n 0 17500n 0 17500.2n {vdd} 17550n {vdd} 17550.2n 0
+ 17600n 0 17600.2n {vdd} 17650n {vdd} 17650.2n 0 17700n 0 17700.2n {vdd} 17950n {vdd} 17950.2n 0
+ 18200n 0 18200.2n {vdd} 18450n {vdd} 18450.2n 0 18700n 0 18700.2n {vdd} 18950n {vdd} 18950.2n 0
+ 19200n 0 19200.2n {vdd} 19450n {vdd} 19450.2n 0 19700n 0 19700.2n {vdd} 19950n {vdd} 19950.2n 0
+ 20200n 0 20200.2n {vdd} 20450n {vdd} 20450.2n 0 20700n 0 20700.2n {vdd} 20950n {vdd} 20950.2n 0
+ 21200n 0 21200.2n {vdd} 21450n {vdd} 21450.2n 0 21700n 0 21700.2n {vdd} 21950n {vdd} 21950.2n 0)
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16
vs_rst S_RST 0 pwl(0 0 500n 0 500.2n {vdd})
xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2
vs_en S_EN 0 pwl(0 0 4247n 0 4247.2n {vdd} 5347n {vdd} 5347.2n 0)
xb_en S_EN 0 0 VTB VTB EN sky130_fd_sc_hd__buf_2
vs_we S_WE 0 pwl(0 0 4247n 0 4247.2n {vdd*we_e} 5347n {vdd*we_e} 5347.2n 0)
xb_we S_WE 0 0 VTB VTB WE sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 {4850n-tsu_ret*1n} 0 {4850.2n-tsu_ret*1n} {vdd}
+ {17700n-tsu_wake*1n} {vdd} {17700.2n-tsu_wake*1n} 0)
xb_ret S_RET 0 0 VTB VTB RET sky130_fd_sc_hd__buf_2
* TRIM: 15 (the reset code), 5 from 3 ns before edge 8, 10 from 3 ns before edge 10
vs_t0 S_T0 0 pwl(0 {vdd} 4847n {vdd} 4847.2n 0)
vs_t1 S_T1 0 pwl(0 {vdd} 4247n {vdd} 4247.2n 0 4847n 0 4847.2n {vdd})
vs_t2 S_T2 0 pwl(0 {vdd} 4847n {vdd} 4847.2n 0)
vs_t3 S_T3 0 pwl(0 {vdd} 4247n {vdd} 4247.2n 0 4847n 0 4847.2n {vdd})
xb_t0 S_T0 0 0 VTB VTB TRIM0 sky130_fd_sc_hd__buf_2
xb_t1 S_T1 0 0 VTB VTB TRIM1 sky130_fd_sc_hd__buf_2
xb_t2 S_T2 0 0 VTB VTB TRIM2 sky130_fd_sc_hd__buf_2
xb_t3 S_T3 0 0 VTB VTB TRIM3 sky130_fd_sc_hd__buf_2
* address and data held (their timing is the column's and periph_access's)
vs_az S_AZ 0 0
xb_az S_AZ 0 0 VTB VTB AZ sky130_fd_sc_hd__buf_2
vs_d S_D 0 {vdd}
xb_d S_D 0 0 VTB VTB DIN sky130_fd_sc_hd__buf_2
xseq CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST
+ BYP_N RDY VDD 0 seq
.include $ROOT/benches/seq_loads.spice
.options klu method=gear
.option gmin=1e-15
.save v(VDD) v(S_CLK) v(CLK) v(S_RET) v(RET) v(WRQ) v(RDQ) v(xtim.CLKB) v(xtim.WQ) v(xtim.RQ)
+ v(WLEN) v(WEN) v(FEN) v(RDY) v(TQ0) v(TQ1) v(TQ2) v(TQ3)
+ v(xseq.tload) v(xseq.tclk) v(xseq.ren) v(xseq.gclk) v(PG_N) v(SLEEP) v(BOOST)
.control
foreach we 1 0
  alterparam we_e = $we
  if $we eq 1
    set kind = wr
  else
    set kind = rd
  end
  * run 0 at the datasheet's 3 ns (delays and slacks printed), then five halvings
  set t = 3
  set lo = 0
  set hi = 3
  set n = 0
  repeat 6
    alterparam tsu_ret = $t
    reset
    tran 0.02n 5650n 0 10n
    let vh = v(vdd)[0]/2
    * edge 8 (RDY still 0): no access, TQ keeps 15, RDY rises after it
    meas tran e8_wlen max v(wlen) from=4250n to=4510n
    meas tran e8_fen max v(fen) from=4250n to=4510n
    meas tran e8_tq0 find v(tq0) at=4540n
    meas tran e8_tq1 find v(tq1) at=4540n
    meas tran e8_tq2 find v(tq2) at=4540n
    meas tran e8_tq3 find v(tq3) at=4540n
    meas tran e8_rdy find v(rdy) at=4540n
    * edge 9: the access runs, TQ loads 5
    meas tran e9_wlen max v(wlen) from=4550n to=4610n
    meas tran e9_fen max v(fen) from=4550n to=4610n
    meas tran e9_tq0 find v(tq0) at=4840n
    meas tran e9_tq1 find v(tq1) at=4840n
    meas tran e9_tq2 find v(tq2) at=4840n
    meas tran e9_tq3 find v(tq3) at=4840n
    * edge 10, the entry edge: RET wins
    meas tran e10_wlen max v(wlen) from=4850n to=5110n
    meas tran e10_wen max v(wen) from=4850n to=5110n
    meas tran e10_fen max v(fen) from=4850n to=5110n
    meas tran e10_tq0 find v(tq0) at=5090n
    meas tran e10_tq1 find v(tq1) at=5090n
    meas tran e10_tq2 find v(tq2) at=5090n
    meas tran e10_tq3 find v(tq3) at=5090n
    meas tran e10_rdy find v(rdy) at=5090n
    meas tran e10_tclk max v(xseq.tclk) from=4850n to=5110n
    if $we eq 1
      let took9 = (e9_wlen gt vh)
    else
      let took9 = (e9_fen gt vh) * (e9_wlen lt vh)
    end
    let c8 = (e8_tq0 gt vh) + 2*(e8_tq1 gt vh) + 4*(e8_tq2 gt vh) + 8*(e8_tq3 gt vh)
    let c9 = (e9_tq0 gt vh) + 2*(e9_tq1 gt vh) + 4*(e9_tq2 gt vh) + 8*(e9_tq3 gt vh)
    let c10 = (e10_tq0 gt vh) + 2*(e10_tq1 gt vh) + 4*(e10_tq2 gt vh) + 8*(e10_tq3 gt vh)
    let f = (e8_wlen gt vh) + (e8_fen gt vh) + (c8 ne 15)
    let f = f + (e8_rdy lt vh) + (took9 eq 0) + (c9 ne 5)
    let f = f + (e10_wlen gt vh) + (e10_wen gt vh) + (e10_fen gt vh)
    let f = f + (c10 ne 5) + (e10_rdy gt vh) + (e10_tclk gt vh)
    echo "run: $kind, RET setup $t ns, checks failed $&f; edge 8: WLEN $&e8_wlen FEN $&e8_fen TQ $&c8 RDY $&e8_rdy; edge 9: took $&took9 TQ $&c9; edge 10: WLEN $&e10_wlen WEN $&e10_wen FEN $&e10_fen TQ $&c10 RDY $&e10_rdy TCLK $&e10_tclk"
    if $n eq 0
      echo "fails_3ns_$kind = $&f"
      meas tran d_clk_pin trig v(s_clk) val=vh rise=1 td=4840n targ v(clk) val=vh rise=1 td=4840n
      meas tran t_ckb when v(xtim.clkb)=vh fall=1 td=4840n
      meas tran t_clk when v(clk)=vh rise=1 td=4840n
      meas tran d_ret_pin trig v(s_ret) val=vh rise=1 targ v(ret) val=vh rise=1
      meas tran t_retp when v(ret)=vh rise=1
      let d_clk_pin_ns = d_clk_pin*1e9
      let d_clk_latch_ns = (t_ckb - t_clk)*1e9
      let d_ret_pin_ns = d_ret_pin*1e9
      if $we eq 1
        echo "d_clk_pin_ns = $&d_clk_pin_ns"
        echo "d_clk_latch_ns = $&d_clk_latch_ns"
        echo "d_ret_pin_ns = $&d_ret_pin_ns"
        meas tran t_wrq when v(wrq)=vh fall=1 td=4840n
        let d_ret_wrq_ns = (t_wrq - t_retp)*1e9
        let s_wrq_ns = (t_ckb - t_wrq)*1e9
        echo "d_ret_wrq_ns = $&d_ret_wrq_ns"
        echo "s_wrq_ns = $&s_wrq_ns"
        * the trim register's clock gate: its enable (RDY & !RET) falling, against CLK at its pin
        meas tran t_tload when v(xseq.tload)=vh fall=1 td=4840n
        let d_ret_tload_ns = (t_tload - t_retp)*1e9
        let s_tload_ns = (t_clk - t_tload)*1e9
        echo "d_ret_tload_ns = $&d_ret_tload_ns"
        echo "s_tload_ns = $&s_tload_ns"
        * edge 9, the load: CLK at its pin to the gated clock and to the trim register's clock
        meas tran t_c9 when v(clk)=vh rise=1 td=4540n
        meas tran t_g9 when v(xseq.gclk)=vh rise=1 td=4540n
        meas tran t_t9 when v(xseq.tclk)=vh rise=1 td=4540n
        let d_clk_gclk_ns = (t_g9 - t_c9)*1e9
        let d_clk_tclk_ns = (t_t9 - t_c9)*1e9
        echo "d_clk_gclk_ns = $&d_clk_gclk_ns"
        echo "d_clk_tclk_ns = $&d_clk_tclk_ns"
      else
        meas tran t_rdq when v(rdq)=vh fall=1 td=4840n
        let d_ret_rdq_ns = (t_rdq - t_retp)*1e9
        let s_rdq_ns = (t_ckb - t_rdq)*1e9
        echo "d_ret_rdq_ns = $&d_ret_rdq_ns"
        echo "s_rdq_ns = $&s_rdq_ns"
      end
      if f gt 0
        set lo = 3
        set hi = 8
      end
    else
      if f eq 0
        set hi = $t
      else
        set lo = $t
      end
    end
    let mid = ($lo + $hi)/2
    set t = "$&mid"
    let n = $n + 1
    set n = "$&n"
  end
  if $hi eq 8
    * no setup tried held: the least setup is above 7.84 ns, and no figure is printed for it
    echo "retpath: $kind fails at every setup tried up to 7.84 ns"
  else
    echo "tsu_min_ns_$kind = $hi"
  end
  if $we eq 1
    set tsu_min_wr = $hi
  else
    set tsu_min_rd = $hi
  end
end
* the wake: the entry edge at 3 ns (a write presented), 24 boosted clocks (edges 11 to 34),
* five edges at 10 MHz in retention with RET held 1 (35 to 39), RET falling tsu_wake before
* edge 40, and the counted wake at 2 MHz (41 to 48): run 0 at 3 ns, then three halvings
alterparam we_e = 1
alterparam tsu_ret = 3
set t = 3
set lo = 0
set hi = 3
set n = 0
repeat 4
  alterparam tsu_wake = $t
  reset
  tran 0.02n 21945n 0 10n
  let vh = v(vdd)[0]/2
  * entry counted: BOOST still 1 before edge 34, 0 after it
  meas tran r_boost33 find v(boost) at=16840n
  meas tran r_boost find v(boost) at=17190n
  * asleep through edges 35 to 39: OFF (PG_N) and SLEEP 1, RDY 0, the gated clock low
  meas tran r_pg find v(pg_n) at=17690n
  meas tran r_sleep find v(sleep) at=17690n
  meas tran r_rdy find v(rdy) at=17690n
  meas tran r_gclk max v(xseq.gclk) from=17150n to=17690n
  * woken at edge 40: OFF falls before edge 41; SLEEP falls at edge 44, RDY rises at edge 48
  meas tran w_pg find v(pg_n) at=18190n
  meas tran w_sleep4 find v(sleep) at=19690n
  meas tran w_sleep5 find v(sleep) at=20190n
  meas tran w_rdy7 find v(rdy) at=21690n
  meas tran w_rdy8 find v(rdy) at=21940n
  meas tran w_tq0 find v(tq0) at=21940n
  meas tran w_tq1 find v(tq1) at=21940n
  meas tran w_tq2 find v(tq2) at=21940n
  meas tran w_tq3 find v(tq3) at=21940n
  let cw = (w_tq0 gt vh) + 2*(w_tq1 gt vh) + 4*(w_tq2 gt vh) + 8*(w_tq3 gt vh)
  let f = (r_boost33 lt vh) + (r_boost gt vh) + (r_pg lt vh) + (r_sleep lt vh) + (r_rdy gt vh)
  let f = f + (r_gclk gt vh) + (w_pg gt vh) + (w_sleep4 lt vh) + (w_sleep5 gt vh)
  let f = f + (w_rdy7 gt vh) + (w_rdy8 lt vh) + (cw ne 5)
  echo "run: wake, RET setup $t ns, checks failed $&f; retention: BOOST $&r_boost33 then $&r_boost, PG_N $&r_pg SLEEP $&r_sleep RDY $&r_rdy GCLK max $&r_gclk; wake: PG_N $&w_pg SLEEP $&w_sleep4 then $&w_sleep5 RDY $&w_rdy7 then $&w_rdy8 TQ $&cw"
  if $n eq 0
    echo "fails_3ns_wake = $&f"
    meas tran t_retf when v(ret)=vh fall=1 td=17000n
    meas tran t_ren when v(xseq.ren)=vh rise=1 td=17000n
    meas tran t_c40 when v(clk)=vh rise=1 td=17690n
    meas tran t_g40 when v(xseq.gclk)=vh rise=1 td=17690n
    let d_ret_ren_ns = (t_ren - t_retf)*1e9
    let s_ren_ns = (t_c40 - t_ren)*1e9
    let d_clk_gclk_wake_ns = (t_g40 - t_c40)*1e9
    echo "d_ret_ren_ns = $&d_ret_ren_ns"
    echo "s_ren_ns = $&s_ren_ns"
    echo "d_clk_gclk_wake_ns = $&d_clk_gclk_wake_ns"
    if f gt 0
      set lo = 3
      set hi = 8
    end
  else
    if f eq 0
      set hi = $t
    else
      set lo = $t
    end
  end
  let mid = ($lo + $hi)/2
  set t = "$&mid"
  let n = $n + 1
  set n = "$&n"
end
if $hi eq 8
  echo "retpath: the wake fails at every setup tried up to 7.38 ns"
else
  echo "tsu_min_ns_wake = $hi"
end
let tsu_worst = $tsu_min_wr
if $tsu_min_rd gt tsu_worst
  let tsu_worst = $tsu_min_rd
end
if $hi gt tsu_worst
  let tsu_worst = $hi
end
let margin = 3 - tsu_worst
echo "margin_ns = $&margin"
.endc
.end
