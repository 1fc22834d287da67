seq_standby_clk: the sequencer's supply current in retention with the clock running at 10 MHz, plain and extracted cells side by side
* Two copies of the sequencer, each with its own input buffers and what it drives in the macro
* (benches/seq_loads.spice), run from the same sources: xseq_p on the kit's plain cell netlists
* (seq, as in the whole-macro benches) and xseq_r on the cells extracted from the kit's layouts,
* with junction areas and the Liberty's wire loads (seq_rc). Each takes its supply through an
* ammeter of its own (vm_p, vm_r; positive: the sequencer draws), so the difference is what
* junction areas and wiring add to the plain figure of the whole-macro bench standby_clk.
* Sequence, as standby_clk: RST_N rises at 0.5 us, ten clocks at 2 MHz count the wake, RET rises
* 6 ns (its setup) before the 11th edge (the entry edge), 24 clocks at 2 MHz count the boosted
* entry; then the clock runs at 10 MHz with RET held 1. EN, WE and TRIM are held at the levels of
* standby_clk (EN = WE = 0, TRIM at the corner's trim code) until 21.225 us, then at their
* complements (EN = WE = 1, TRIM at 15 less the code); the datasheet lets the host hold them at
* either. Each level set has 10 clocks of lead and two windows of 10 clocks (1 us, whole periods
* from the middle of a low phase), which must agree within 5% (scripts/measure.py
* seq_standby_clk, windows in benches/seq_standby_clk.plan.json).
* Only the sequencers' own supplies are measured. The generator's lines and the power-gated
* VDDP of the loads have not settled this soon after the entry (they take milliseconds:
* standby_clk); the sequencer's digital nodes have, and the plain copy reads within about 1%
* of the share that standby_clk takes after its 2 ms sleep.
.include $ROOT/model/trim_codes.spice
.param tc = {trim_code}
.param b0 = {floor(tc/1)-2*floor(tc/2)} b1 = {floor(tc/2)-2*floor(tc/4)}
.param b2 = {floor(tc/4)-2*floor(tc/8)} b3 = {floor(tc/8)-2*floor(tc/16)}
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
* the clock: 2 MHz (250 ns high) from 0.75 us through the wake and the entry (35 edges, the last
* at 17.75 us), then 10 MHz (50 ns high) from 18.25 us; both trains are low at the switch
vp2 P2 0 pulse(0 {vdd} 750n 0.2n 0.2n 250n 500n)
vp10 P10 0 pulse(0 {vdd} 18250n 0.2n 0.2n 50n 100n)
bclk S_CLK 0 v = time < 18.1e-6 ? v(P2) : v(P10)
vs_rst S_RST 0 pwl(0 0 500n 0 500.2n {vdd})
vs_ret S_RET 0 pwl(0 0 5744n 0 5744.2n {vdd})
vs_en S_EN 0 pwl(0 0 21225n 0 21225.2n {vdd})
vs_we S_WE 0 pwl(0 0 21225n 0 21225.2n {vdd})
vs_t0 S_T0 0 pwl(0 {vdd*b0} 21225n {vdd*b0} 21225.2n {vdd*(1-b0)})
vs_t1 S_T1 0 pwl(0 {vdd*b1} 21225n {vdd*b1} 21225.2n {vdd*(1-b1)})
vs_t2 S_T2 0 pwl(0 {vdd*b2} 21225n {vdd*b2} 21225.2n {vdd*(1-b2)})
vs_t3 S_T3 0 pwl(0 {vdd*b3} 21225n {vdd*b3} 21225.2n {vdd*(1-b3)})
* one sequencer's surroundings: its pins through the macro's source drivers (CLK from a
* clkbuf_16, the others from buf_2; address and data held 0) and its outputs' loads
.subckt seqenv S_CLK S_RST S_EN S_WE S_RET S_T0 S_T1 S_T2 S_T3 VDD VTB
+ CLK RST_N EN WE RET TRIM0 TRIM1 TRIM2 TRIM3 RDQ WRQ TQ0 TQ1 TQ2 TQ3 PG_N SLEEP RETEN BOOST BYP_N
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__clkbuf_16
xb_rst S_RST 0 0 VTB VTB RST_N sky130_fd_sc_hd__buf_2
xb_en S_EN 0 0 VTB VTB EN sky130_fd_sc_hd__buf_2
xb_we S_WE 0 0 VTB VTB WE sky130_fd_sc_hd__buf_2
xb_ret S_RET 0 0 VTB VTB RET sky130_fd_sc_hd__buf_2
xb_t0 S_T0 0 0 VTB VTB TRIM0 sky130_fd_sc_hd__buf_2
xb_t1 S_T1 0 0 VTB VTB TRIM1 sky130_fd_sc_hd__buf_2
xb_t2 S_T2 0 0 VTB VTB TRIM2 sky130_fd_sc_hd__buf_2
xb_t3 S_T3 0 0 VTB VTB TRIM3 sky130_fd_sc_hd__buf_2
xb_az 0 0 0 VTB VTB AZ sky130_fd_sc_hd__buf_2
xb_d 0 0 0 VTB VTB DIN sky130_fd_sc_hd__buf_2
.include $ROOT/benches/seq_loads.spice
.ends seqenv
xe_p S_CLK S_RST S_EN S_WE S_RET S_T0 S_T1 S_T2 S_T3 VDD VTB
+ CLK_P RST_N_P EN_P WE_P RET_P TQ0I_P TQ1I_P TQ2I_P TQ3I_P RDQ_P WRQ_P TQ0_P TQ1_P TQ2_P TQ3_P
+ PG_N_P SLEEP_P RETEN_P BOOST_P BYP_N_P seqenv
xseq_p CLK_P RST_N_P EN_P WE_P RET_P TQ0I_P TQ1I_P TQ2I_P TQ3I_P RDQ_P WRQ_P TQ0_P TQ1_P TQ2_P
+ TQ3_P PG_N_P SLEEP_P RETEN_P BOOST_P BYP_N_P RDY_P VDDS_P 0 seq
vm_p VDD VDDS_P 0
xe_r S_CLK S_RST S_EN S_WE S_RET S_T0 S_T1 S_T2 S_T3 VDD VTB
+ CLK_R RST_N_R EN_R WE_R RET_R TQ0I_R TQ1I_R TQ2I_R TQ3I_R RDQ_R WRQ_R TQ0_R TQ1_R TQ2_R TQ3_R
+ PG_N_R SLEEP_R RETEN_R BOOST_R BYP_N_R seqenv
xseq_r CLK_R RST_N_R EN_R WE_R RET_R TQ0I_R TQ1I_R TQ2I_R TQ3I_R RDQ_R WRQ_R TQ0_R TQ1_R TQ2_R
+ TQ3_R PG_N_R SLEEP_R RETEN_R BOOST_R BYP_N_R RDY_R VDDS_R 0 seq_rc
vm_r VDD VDDS_R 0
* as standby_clk: gear with a microsecond step bound, the clocked end following the sources'
* breakpoints and the truncation error
.options klu
.option gmin=1e-15
.options method=gear chgtol=1e-15
.options trtol=20
.options bypass=1
.tran 1e-09 24.3e-6 0 1e-06
.save v(VDD) i(vm_p) i(vm_r) v(PG_N_P) v(SLEEP_P) v(RDY_P) v(xseq_p.gclk) v(PG_N_R) v(SLEEP_R)
+ v(RDY_R) v(xseq_r.gclk) v(S_CLK)
.control
run
set wr_singlescale
set wr_vecnames
wrdata seq_standby_clk.data v(VDD) i(vm_p) i(vm_r) v(PG_N_P) v(SLEEP_P) v(RDY_P) v(xseq_p.gclk) v(PG_N_R) v(SLEEP_R) v(RDY_R) v(xseq_r.gclk)
.endc
.end
