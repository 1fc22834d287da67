sa: 16 sense amplifiers on one VREF through its largest source impedance, reading both values
* All 16 columns read one row at once: a word of 1s (row 1), then a solid word of 0s (row 0,
* all 16 read stacks on one row footer), so Q makes both transitions, at both ends of the VREF range
* (VDD - 0.25 V and VDD - 0.35 V, one run each, same mismatch draw). VREF comes from its
* source through 20 kOhm of res_high_po_0p35 and is decoupled by pgate's capacitor.
* Each read bitline carries its cell, the read-stack load of the 14 other rows (lumped,
* N5 on and its source at VSS: the leakiest case, as if every footer were on), its wire
* load estimate and the precharge device. SAE, PCR_N, RWL and FOOT come from the timing
* block and the decoder. Q goes into the D input of one sky130_fd_sc_hd__dfxtp_1 each, drawn
* as what loads Q: the cell's input inverter as the kit's netlist has it (pfet_01v8_hvt and
* nfet_01v8, 0.42/0.15; D reaches no other device of the cell). The whole flip-flop, clock
* held low, cost about a sixth of the bench's run time (40 s against 33 s a sample, tt).
* Step control: gear, and chgtol 1e-15 C, the charge of the latch's internal nodes (about
* 1 fF at 1 V), so that the truncation error sees them: the charge floor reltol*chgtol/delta
* is no larger than a node's own current tolerance through its 0.1 ns decision. A 100 ps step
* bound and bypass (a device that did not move is not evaluated again), for CI's time: every
* decision of samples 1 to 30 at ss_cold and at ff_hot the same as under the 50 ps bound
* without bypass, the least margin 259.6 against 260.8 mV (ss_cold) and 255.1 against 255.5 mV
* (ff_hot); but the figures read at time points see five points in the 0.5 ns window, not
* ten: one sample's margin moved by up to 16 mV, the VREF kickback (a dip of about 0.1 ns) by
* up to 2.0 mV (5.45 against 6.55 mV at tt, sample 1), tsae and trbl by up to 0.12 ns ("CI time
* of sram16x16", The array load and pattern's bypass). A 100 ps bound with the default chgtol
* had left the StrongARM's regeneration at ff, 1.3 V, 70 C unresolved (11 wrong decisions in
* one sample); with chgtol 1e-15 C the 30 samples at ff_hot decide right at 100 ps (tt, sf_hot
* and fs_hot at 100 ps were first run by the whole CI run after e1eed80).
* Figures: errors (wrong decisions over both runs), kickback_mv (largest VREF dip while SAE
* is high), margin_mv (least RBL - VREF for a 1, VREF - RBL for a 0, over the first 0.5 ns
* after SAE rising, while the latch decides, so the kick of the input devices on the floating
* read bitline counts; negative is the wrong side), swing_mv (least VDD - RBL at SAE over the reads of 0s), tsae_ns (CLK
* rising to SAE rising, largest), trbl_ns (RWL0 rising to the slowest RBL of the 0s passing
* VREF - 100 mV, largest; 56 when one never does). Samples are found by counting time points
* (no interpolation): each figure is read at the first time point past its event.
* tsa_ns: SAE rising to the last Q reaching its value (VDD/2), largest.
.include $ROOT/model/trim_codes.spice
vdd VDD 0 {vdd}
vtb VTB 0 {vdd}
* drivers: PWL into sky130_fd_sc_hd__buf_2 on VDD; 100 ps edges
* CLK: rising at 6 and 31 ns, high 15 ns (the datasheet's shortest clock-high time is longer
* than SAE plus the latch at ss, 0 C), low 10 ns (RBL restores in under 2 ns)
vs_clk S_CLK 0 pwl(0 0 6n 0 6.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 46n {vdd} 46.1n 0)
xb_clk S_CLK 0 0 VTB VTB CLK sky130_fd_sc_hd__buf_2
* SLEEP high for the first 3 ns: resets the output latches and clears the timing latches
vs_slp S_SLP 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xb_slp S_SLP 0 0 VTB VTB SLEEP sky130_fd_sc_hd__buf_2
vs_pg S_PG 0 dc 0
xb_pg S_PG 0 0 VTB VTB PG_N sky130_fd_sc_hd__buf_2
vs_rdq S_RDQ 0 dc {vdd}
xb_rdq S_RDQ 0 0 VTB VTB RDQ sky130_fd_sc_hd__buf_2
vs_wrq S_WRQ 0 dc 0
xb_wrq S_WRQ 0 0 VTB VTB WRQ sky130_fd_sc_hd__buf_2
* address: row 1, then row 0 (A0 falls 4 ns after the first read's CLK rising: the CLK pin
* crosses VDD/2 up to 2 ns after its source at ss, 1.1 V, 0 C)
vs_a0 S_A0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xb_a0 S_A0 0 0 VTB VTB A0 sky130_fd_sc_hd__buf_2
vs_az S_AZ 0 dc 0
xb_az S_AZ 0 0 VTB VTB AZ sky130_fd_sc_hd__buf_2
* VREF source and its impedance: 20 kOhm
vrefs VREFS 0 {vdd-0.25}
* 20 kOhm: 590 Ohm of ends plus 1112 Ohm per um of 0.35 um wide body, l = 17.5 um
xrref VREFS VREF 0 sky130_fd_pr__res_high_po_0p35 l=17.5
* the periphery rail and the VREF decoupling
xpg PG_N VDD VDDP VREF 0 pgate
xtim CLK RDQ WRQ SLEEP PCW_N PCR_N WEN WLEN RDEN FEN SAE VDDP 0 timing
xdec A0 AZ AZ AZ CLK WLEN RDEN FEN SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ VDDP VDD 0 decoder
* row footers: one footer carries the whole word of each read row; the three other footers
* of the row (one a tile) load FOOT
xf0 VGR0 FOOT0 0 rowfoot
xf0_1 VGRX0_1 FOOT0 0 rowfoot
xf0_2 VGRX0_2 FOOT0 0 rowfoot
xf0_3 VGRX0_3 FOOT0 0 rowfoot
xf1 VGR1 FOOT1 0 rowfoot
xf1_1 VGRX1_1 FOOT1 0 rowfoot
xf1_2 VGRX1_2 FOOT1 0 rowfoot
xf1_3 VGRX1_3 FOOT1 0 rowfoot
* wire load estimate: row lines of rows 0 and 1 across four tiles (4 x 2.2 fF), the read
* ground across a row (4 x 1.9 fF)
cw_wl0 WL0 0 8.8f
cw_rwl0 RWL0 0 8.8f
cw_ft0 FOOT0 0 8.8f
cw_vgr0 VGR0 0 7.6f
cw_wl1 WL1 0 8.8f
cw_rwl1 RWL1 0 8.8f
cw_ft1 FOOT1 0 8.8f
cw_vgr1 VGR1 0 7.6f
* the columns
* column 0
xc0_0 BL0 BLB0 RBL0 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_0 BL0 BLB0 RBL0 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_0 RBL0 0 RS0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_0 RS0 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl0 RBL0 0 6.4f
cw_bl0 BL0 0 6.4f
cw_blb0 BLB0 0 6.4f
xp0 BL0 BLB0 RBL0 PCW_N PCR_N VDDP precharge
xsa0 RBL0 VREF SAE SLEEP Q0 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q0 Q0 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp0 FFX0 Q0 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn0 FFX0 Q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 1
xc0_1 BL1 BLB1 RBL1 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_1 BL1 BLB1 RBL1 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_1 RBL1 0 RS1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_1 RS1 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl1 RBL1 0 6.4f
cw_bl1 BL1 0 6.4f
cw_blb1 BLB1 0 6.4f
xp1 BL1 BLB1 RBL1 PCW_N PCR_N VDDP precharge
xsa1 RBL1 VREF SAE SLEEP Q1 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q1 Q1 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp1 FFX1 Q1 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn1 FFX1 Q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 2
xc0_2 BL2 BLB2 RBL2 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_2 BL2 BLB2 RBL2 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_2 RBL2 0 RS2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_2 RS2 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl2 RBL2 0 6.4f
cw_bl2 BL2 0 6.4f
cw_blb2 BLB2 0 6.4f
xp2 BL2 BLB2 RBL2 PCW_N PCR_N VDDP precharge
xsa2 RBL2 VREF SAE SLEEP Q2 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q2 Q2 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp2 FFX2 Q2 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn2 FFX2 Q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 3
xc0_3 BL3 BLB3 RBL3 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_3 BL3 BLB3 RBL3 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_3 RBL3 0 RS3 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_3 RS3 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl3 RBL3 0 6.4f
cw_bl3 BL3 0 6.4f
cw_blb3 BLB3 0 6.4f
xp3 BL3 BLB3 RBL3 PCW_N PCR_N VDDP precharge
xsa3 RBL3 VREF SAE SLEEP Q3 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q3 Q3 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp3 FFX3 Q3 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn3 FFX3 Q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 4
xc0_4 BL4 BLB4 RBL4 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_4 BL4 BLB4 RBL4 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_4 RBL4 0 RS4 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_4 RS4 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl4 RBL4 0 6.4f
cw_bl4 BL4 0 6.4f
cw_blb4 BLB4 0 6.4f
xp4 BL4 BLB4 RBL4 PCW_N PCR_N VDDP precharge
xsa4 RBL4 VREF SAE SLEEP Q4 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q4 Q4 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp4 FFX4 Q4 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn4 FFX4 Q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 5
xc0_5 BL5 BLB5 RBL5 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_5 BL5 BLB5 RBL5 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_5 RBL5 0 RS5 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_5 RS5 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl5 RBL5 0 6.4f
cw_bl5 BL5 0 6.4f
cw_blb5 BLB5 0 6.4f
xp5 BL5 BLB5 RBL5 PCW_N PCR_N VDDP precharge
xsa5 RBL5 VREF SAE SLEEP Q5 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q5 Q5 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp5 FFX5 Q5 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn5 FFX5 Q5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 6
xc0_6 BL6 BLB6 RBL6 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_6 BL6 BLB6 RBL6 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_6 RBL6 0 RS6 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_6 RS6 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl6 RBL6 0 6.4f
cw_bl6 BL6 0 6.4f
cw_blb6 BLB6 0 6.4f
xp6 BL6 BLB6 RBL6 PCW_N PCR_N VDDP precharge
xsa6 RBL6 VREF SAE SLEEP Q6 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q6 Q6 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp6 FFX6 Q6 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn6 FFX6 Q6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 7
xc0_7 BL7 BLB7 RBL7 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_7 BL7 BLB7 RBL7 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_7 RBL7 0 RS7 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_7 RS7 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl7 RBL7 0 6.4f
cw_bl7 BL7 0 6.4f
cw_blb7 BLB7 0 6.4f
xp7 BL7 BLB7 RBL7 PCW_N PCR_N VDDP precharge
xsa7 RBL7 VREF SAE SLEEP Q7 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q7 Q7 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp7 FFX7 Q7 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn7 FFX7 Q7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 8
xc0_8 BL8 BLB8 RBL8 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_8 BL8 BLB8 RBL8 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_8 RBL8 0 RS8 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_8 RS8 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl8 RBL8 0 6.4f
cw_bl8 BL8 0 6.4f
cw_blb8 BLB8 0 6.4f
xp8 BL8 BLB8 RBL8 PCW_N PCR_N VDDP precharge
xsa8 RBL8 VREF SAE SLEEP Q8 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q8 Q8 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp8 FFX8 Q8 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn8 FFX8 Q8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 9
xc0_9 BL9 BLB9 RBL9 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_9 BL9 BLB9 RBL9 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_9 RBL9 0 RS9 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_9 RS9 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl9 RBL9 0 6.4f
cw_bl9 BL9 0 6.4f
cw_blb9 BLB9 0 6.4f
xp9 BL9 BLB9 RBL9 PCW_N PCR_N VDDP precharge
xsa9 RBL9 VREF SAE SLEEP Q9 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q9 Q9 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp9 FFX9 Q9 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn9 FFX9 Q9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 10
xc0_10 BL10 BLB10 RBL10 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_10 BL10 BLB10 RBL10 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_10 RBL10 0 RS10 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_10 RS10 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl10 RBL10 0 6.4f
cw_bl10 BL10 0 6.4f
cw_blb10 BLB10 0 6.4f
xp10 BL10 BLB10 RBL10 PCW_N PCR_N VDDP precharge
xsa10 RBL10 VREF SAE SLEEP Q10 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q10 Q10 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp10 FFX10 Q10 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn10 FFX10 Q10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 11
xc0_11 BL11 BLB11 RBL11 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_11 BL11 BLB11 RBL11 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_11 RBL11 0 RS11 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_11 RS11 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl11 RBL11 0 6.4f
cw_bl11 BL11 0 6.4f
cw_blb11 BLB11 0 6.4f
xp11 BL11 BLB11 RBL11 PCW_N PCR_N VDDP precharge
xsa11 RBL11 VREF SAE SLEEP Q11 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q11 Q11 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp11 FFX11 Q11 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn11 FFX11 Q11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 12
xc0_12 BL12 BLB12 RBL12 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_12 BL12 BLB12 RBL12 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_12 RBL12 0 RS12 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_12 RS12 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl12 RBL12 0 6.4f
cw_bl12 BL12 0 6.4f
cw_blb12 BLB12 0 6.4f
xp12 BL12 BLB12 RBL12 PCW_N PCR_N VDDP precharge
xsa12 RBL12 VREF SAE SLEEP Q12 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q12 Q12 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp12 FFX12 Q12 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn12 FFX12 Q12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 13
xc0_13 BL13 BLB13 RBL13 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_13 BL13 BLB13 RBL13 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_13 RBL13 0 RS13 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_13 RS13 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl13 RBL13 0 6.4f
cw_bl13 BL13 0 6.4f
cw_blb13 BLB13 0 6.4f
xp13 BL13 BLB13 RBL13 PCW_N PCR_N VDDP precharge
xsa13 RBL13 VREF SAE SLEEP Q13 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q13 Q13 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp13 FFX13 Q13 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn13 FFX13 Q13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 14
xc0_14 BL14 BLB14 RBL14 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_14 BL14 BLB14 RBL14 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_14 RBL14 0 RS14 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_14 RS14 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl14 RBL14 0 6.4f
cw_bl14 BL14 0 6.4f
cw_blb14 BLB14 0 6.4f
xp14 BL14 BLB14 RBL14 PCW_N PCR_N VDDP precharge
xsa14 RBL14 VREF SAE SLEEP Q14 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q14 Q14 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp14 FFX14 Q14 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn14 FFX14 Q14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column 15
xc0_15 BL15 BLB15 RBL15 WL0 RWL0 VDD VGR0 VDD 0 bitcell
xc1_15 BL15 BLB15 RBL15 WL1 RWL1 VDD VGR1 VDD 0 bitcell
xn4_15 RBL15 0 RS15 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5_15 RS15 VDD 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=14
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: 4 tiles of column wire (4 x 1.6 fF)
cw_rbl15 RBL15 0 6.4f
cw_bl15 BL15 0 6.4f
cw_blb15 BLB15 0 6.4f
xp15 BL15 BLB15 RBL15 PCW_N PCR_N VDDP precharge
xsa15 RBL15 VREF SAE SLEEP Q15 VDDP VDD 0 sa
* wire load estimate: Q to the macro pin, about 150 um
cw_q15 Q15 0 18f
* Q into the D input of a sky130_fd_sc_hd__dfxtp_1: the input inverter of the kit's cell
xffp15 FFX15 Q15 VTB VTB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xffn15 FFX15 Q15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stored data: row 0 all 0s (QB high: the read stack discharges RBL), row 1 all 1s; each
* cell's Q tied to its level through a switch of 1 kOhm that opens at 1 ns (1e15 Ohm
* open). An .ic on the cells held each operating point: ngspice clears each such node's
* matrix row in every Newton step of a transient's operating point
vic_ctl ICTL 0 pwl(0 1 1n 1 1.1n 0)
vic_hi ICHI 0 {vdd}
.model sw_ic sw vt=0.5 vh=0 ron=1k roff=1e15
sic0_0 xc0_0.q 0 ICTL 0 sw_ic
sic1_0 xc1_0.q ICHI ICTL 0 sw_ic
sic0_1 xc0_1.q 0 ICTL 0 sw_ic
sic1_1 xc1_1.q ICHI ICTL 0 sw_ic
sic0_2 xc0_2.q 0 ICTL 0 sw_ic
sic1_2 xc1_2.q ICHI ICTL 0 sw_ic
sic0_3 xc0_3.q 0 ICTL 0 sw_ic
sic1_3 xc1_3.q ICHI ICTL 0 sw_ic
sic0_4 xc0_4.q 0 ICTL 0 sw_ic
sic1_4 xc1_4.q ICHI ICTL 0 sw_ic
sic0_5 xc0_5.q 0 ICTL 0 sw_ic
sic1_5 xc1_5.q ICHI ICTL 0 sw_ic
sic0_6 xc0_6.q 0 ICTL 0 sw_ic
sic1_6 xc1_6.q ICHI ICTL 0 sw_ic
sic0_7 xc0_7.q 0 ICTL 0 sw_ic
sic1_7 xc1_7.q ICHI ICTL 0 sw_ic
sic0_8 xc0_8.q 0 ICTL 0 sw_ic
sic1_8 xc1_8.q ICHI ICTL 0 sw_ic
sic0_9 xc0_9.q 0 ICTL 0 sw_ic
sic1_9 xc1_9.q ICHI ICTL 0 sw_ic
sic0_10 xc0_10.q 0 ICTL 0 sw_ic
sic1_10 xc1_10.q ICHI ICTL 0 sw_ic
sic0_11 xc0_11.q 0 ICTL 0 sw_ic
sic1_11 xc1_11.q ICHI ICTL 0 sw_ic
sic0_12 xc0_12.q 0 ICTL 0 sw_ic
sic1_12 xc1_12.q ICHI ICTL 0 sw_ic
sic0_13 xc0_13.q 0 ICTL 0 sw_ic
sic1_13 xc1_13.q ICHI ICTL 0 sw_ic
sic0_14 xc0_14.q 0 ICTL 0 sw_ic
sic1_14 xc1_14.q ICHI ICTL 0 sw_ic
sic0_15 xc0_15.q 0 ICTL 0 sw_ic
sic1_15 xc1_15.q ICHI ICTL 0 sw_ic
.save v(CLK) v(SAE) v(VREF) v(VDD) v(RWL0)
.save v(RBL0) v(Q0) v(RBL1) v(Q1) v(RBL2) v(Q2) v(RBL3) v(Q3) v(RBL4) v(Q4) v(RBL5) v(Q5) v(RBL6) v(Q6) v(RBL7) v(Q7)
.save v(RBL8) v(Q8) v(RBL9) v(Q9) v(RBL10) v(Q10) v(RBL11) v(Q11) v(RBL12) v(Q12) v(RBL13) v(Q13) v(RBL14) v(Q14) v(RBL15) v(Q15)
.options klu method=gear chgtol=1e-15 bypass=1
.tran 0.02n 46.6n 0 0.1n
.control
let errors = 0
let kick = 0
let margin = 10
let swing = 10
let tsae = 0
let trbl = 0
let tsa = 0
foreach dv 0.25 0.35
  let vr = @vdd[dc] - $dv
  alter @vrefs[dc] = $&vr
  run
  let vh = v(vdd)[0]/2
  let np = length(time)
  let tclk = vector(2)*25e-9 + 6e-9
  let k = 0
  while k < 2
    * expected: 1s in the first read, 0s in the second
    let e = 1 - k
    let t0 = tclk[k]
    let win = (time gt t0) and (time lt (t0 + 14e-9))
    let i0 = floor(np*mean(time le t0) + 0.5)
    let high = win and (v(sae) gt vh)
    let isae = i0 + floor(np*(mean(win) - mean(high)) + 0.5)
    if time[isae] - t0 > tsae
      let tsae = time[isae] - t0
    end
    let vrmin = vecmin(v(vref) + (1 - high)*10)
    let dip = v(vref)[isae - 1] - vrmin
    if dip > kick
      let kick = dip
    end
    let iq = floor(np*mean(time le (t0 + 14.5e-9)) + 0.5)
    if e eq 0
      let irwl = i0 + floor(np*mean(win and (v(rwl0) lt vh)) + 0.5)
    end
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(q$c)[iq] gt vh
      if q ne e
        let errors = errors + 1
      end
      let ix = isae + floor(np*mean(win and (time ge time[isae]) and ((v(q$c) gt vh) ne e)) + 0.5)
      if time[ix] - time[isae] > tsa
        let tsa = time[ix] - time[isae]
      end
      let w2 = (time ge time[isae]) and (time le (time[isae] + 0.5e-9))
      let m = vecmin((v(rbl$c) - v(vref))*(2*e - 1)*w2 + (1 - w2)*10)
      if m < margin
        let margin = m
      end
      if e eq 0
        let sw = v(vdd)[isae] - v(rbl$c)[isae]
        if sw < swing
          let swing = sw
        end
        let ib = i0 + floor(np*mean(win and (v(rbl$c) gt (v(vref) - 0.1))) + 0.5)
        if time[ib] - time[irwl] > trbl
          let trbl = time[ib] - time[irwl]
        end
      end
    end
    let k = k + 1
  end
end
echo "errors = $&errors"
let kickback_mv = kick*1000
echo "kickback_mv = $&kickback_mv"
let margin_mv = margin*1000
echo "margin_mv = $&margin_mv"
let swing_mv = swing*1000
echo "swing_mv = $&swing_mv"
let tsae_ns = tsae*1e9
echo "tsae_ns = $&tsae_ns"
let tsa_ns = tsa*1e9
echo "tsa_ns = $&tsa_ns"
let trbl_ns = trbl*1e9
echo "trbl_ns = $&trbl_ns"
.endc
.end
