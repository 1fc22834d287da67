* retgen: retention generator of sram16x16, the drowsy rail VRET at (code + 4) VDD / 30.

* One ladder element: diode-connected lvt pMOS, body on its source (own n-well), with the
* n-well's junction to the substrate (well leakage and capacitance).
.subckt retgen_lad HI LO VSS
* W/L = 3: at ss, 0 C an element passes under a picoamp while the selector's junctions leak
* some 16 fA net into the selected path, more at 1.3 V, and lift code 0's tap; at W = 3 code 0
* reads 198.5 mV at ss, 1.3 V, 0 C (W = 1.5: 201.9 mV; W = 4 and 5, other model bins, 200.9
* and 203.5 mV). The ladder's current stays inside its 4 nA share at ff, 1.3 V, 70 C (the
* generator 12.8 nA in all). L = 1 keeps it out of short-channel roll-off
XP LO LO HI HI sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* n-well 3.4 x 2.0 um around the device (0.18 um enclosure), the kit's n-well diode to the
* substrate (the kit's n-well junction model, nwdiode): area and perimeter in um
XDNW VSS HI sky130_fd_pr__model__parasitic__diode_pd2nw area=6.8 perim=10.8
.ends retgen_lad

* Transmission gate A-B, on while EN = 1 (ENB = 0). L = 1 on both devices: off leakage into
* the gigaohm tap is what limits the Thevenin error, not on-resistance (no current flows).
.subckt retgen_tg A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retgen_tg

* Local inverter for complements; L = 0.5 for low leakage, speed is not needed.
.subckt retgen_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retgen_inv

* Bottom-plate driver of the tap hold: W = 2 moves 1.3 pF (8 units) in about 0.1 us at ss,
* 0 C (the W = 0.42 inverter took 0.4 us); L = 0.5, since at L = 0.15 four drivers leaked
* 15 nA at ff, 70 C
.subckt retgen_drv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends retgen_drv

.subckt retgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VFB VDD VSS

* ---- complements of the digital inputs (levels on VDD)
XI0 TQ0 TQ0B VDD VSS retgen_inv
XI1 TQ1 TQ1B VDD VSS retgen_inv
XI2 TQ2 TQ2B VDD VSS retgen_inv
XI3 TQ3 TQ3B VDD VSS retgen_inv

* ---- ladder: T30 = VDD at the top, T0 = VSS at the bottom
XL30 VDD T29 VSS retgen_lad
XL29 T29 T28 VSS retgen_lad
XL28 T28 T27 VSS retgen_lad
XL27 T27 T26 VSS retgen_lad
XL26 T26 T25 VSS retgen_lad
XL25 T25 T24 VSS retgen_lad
XL24 T24 T23 VSS retgen_lad
XL23 T23 T22 VSS retgen_lad
XL22 T22 T21 VSS retgen_lad
XL21 T21 T20 VSS retgen_lad
XL20 T20 T19 VSS retgen_lad
XL19 T19 T18 VSS retgen_lad
XL18 T18 T17 VSS retgen_lad
XL17 T17 T16 VSS retgen_lad
XL16 T16 T15 VSS retgen_lad
XL15 T15 T14 VSS retgen_lad
XL14 T14 T13 VSS retgen_lad
XL13 T13 T12 VSS retgen_lad
XL12 T12 T11 VSS retgen_lad
XL11 T11 T10 VSS retgen_lad
XL10 T10 T9 VSS retgen_lad
XL9 T9 T8 VSS retgen_lad
XL8 T8 T7 VSS retgen_lad
XL7 T7 T6 VSS retgen_lad
XL6 T6 T5 VSS retgen_lad
XL5 T5 T4 VSS retgen_lad
XL4 T4 T3 VSS retgen_lad
XL3 T3 T2 VSS retgen_lad
XL2 T2 T1 VSS retgen_lad
XL1 T1 VSS VSS retgen_lad

* ---- selector: level 1 on TQ0, level 2 on TQ1, level 3 on TQ2, level 4 on TQ3
XS1_0 T4 S1_0 TQ0B TQ0 VDD VSS retgen_tg
XS1_1 T5 S1_0 TQ0 TQ0B VDD VSS retgen_tg
XS1_2 T6 S1_1 TQ0B TQ0 VDD VSS retgen_tg
XS1_3 T7 S1_1 TQ0 TQ0B VDD VSS retgen_tg
XS1_4 T8 S1_2 TQ0B TQ0 VDD VSS retgen_tg
XS1_5 T9 S1_2 TQ0 TQ0B VDD VSS retgen_tg
XS1_6 T10 S1_3 TQ0B TQ0 VDD VSS retgen_tg
XS1_7 T11 S1_3 TQ0 TQ0B VDD VSS retgen_tg
XS1_8 T12 S1_4 TQ0B TQ0 VDD VSS retgen_tg
XS1_9 T13 S1_4 TQ0 TQ0B VDD VSS retgen_tg
XS1_10 T14 S1_5 TQ0B TQ0 VDD VSS retgen_tg
XS1_11 T15 S1_5 TQ0 TQ0B VDD VSS retgen_tg
XS1_12 T16 S1_6 TQ0B TQ0 VDD VSS retgen_tg
XS1_13 T17 S1_6 TQ0 TQ0B VDD VSS retgen_tg
XS1_14 T18 S1_7 TQ0B TQ0 VDD VSS retgen_tg
XS1_15 T19 S1_7 TQ0 TQ0B VDD VSS retgen_tg
XS2_0 S1_0 S2_0 TQ1B TQ1 VDD VSS retgen_tg
XS2_1 S1_1 S2_0 TQ1 TQ1B VDD VSS retgen_tg
XS2_2 S1_2 S2_1 TQ1B TQ1 VDD VSS retgen_tg
XS2_3 S1_3 S2_1 TQ1 TQ1B VDD VSS retgen_tg
XS2_4 S1_4 S2_2 TQ1B TQ1 VDD VSS retgen_tg
XS2_5 S1_5 S2_2 TQ1 TQ1B VDD VSS retgen_tg
XS2_6 S1_6 S2_3 TQ1B TQ1 VDD VSS retgen_tg
XS2_7 S1_7 S2_3 TQ1 TQ1B VDD VSS retgen_tg
XS3_0 S2_0 S3_0 TQ2B TQ2 VDD VSS retgen_tg
XS3_1 S2_1 S3_0 TQ2 TQ2B VDD VSS retgen_tg
XS3_2 S2_2 S3_1 TQ2B TQ2 VDD VSS retgen_tg
XS3_3 S2_3 S3_1 TQ2 TQ2B VDD VSS retgen_tg
XS4_0 S3_0 SEL TQ3B TQ3 VDD VSS retgen_tg
XS4_1 S3_1 SEL TQ3 TQ3B VDD VSS retgen_tg
* ---- tap hold: a capacitive divider matched to the ladder [OP-4, LM-5, RV-7]. 30 MIM units on
* SEL, code + 4 of them with bottom plates on VDD (4 fixed, 1 2 4 8 on TQ0 to TQ3), the rest on
* VSS: SEL sits at (code + 4) VDD / 30 by charge the moment TQ or VDD moves; the ladder only
* holds it in DC. Units 9 x 9 um (162 fF, 4.9 pF in all): after a power-up the ladder's own
* nodes, far under their DC values, drain SEL for a second at ss, 0 C: 0.12 step at most with
* 4.9 pF (0.40 step with 1.3 pF); unit copies (m), so the kit's edge correction cancels
XTD0 TQ0B TQ0D VDD VSS retgen_drv
XTD1 TQ1B TQ1D VDD VSS retgen_drv
XTD2 TQ2B TQ2D VDD VSS retgen_drv
XTD3 TQ3B TQ3D VDD VSS retgen_drv
XCH4 SEL VDD sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=4
XCH0 SEL TQ0D sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=1
XCH1 SEL TQ1D sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=2
XCH2 SEL TQ2D sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=4
XCH3 SEL TQ3D sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=8
XCH11 SEL VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=11

* ---- bias: self-cascode current reference, three branches of I_c (about 1 nA) from BP.
* M4/M3 = 32 sets V(X) near Ut ln 32; the SCM M1 (saturated) over M2 (triode), S2/S1 = 1/3,
* fixes I_c: at low current M2 would pass about 4.6 times M1's current against the 2 it
* carries, so there is no stable state between zero and I_c.
XPC1 G3 BP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC3 G BP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* M3: the nMOS bias line G3 (unit nMOS copy: w=0.5 l=2)
XM3 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* M4: 32 x M3, weak inversion at I_c
XM4 BP G3 X VSS sky130_fd_pr__nfet_01v8 w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* M1: 7 in series (L = 105 um), saturated, source at X. L = 15 a piece: the kit's nfet_01v8
* at w = 0.42, l = 20 gives no operating point at ss, 0 C (NaN in the model).
XM1_1 G G M1N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_2 M1N1 G M1N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_3 M1N2 G M1N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_4 M1N3 G M1N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_5 M1N4 G M1N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_6 M1N5 G M1N6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1_7 M1N6 G X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2: 21 in series (L = 315 um), in triode between X and VSS
XM2_1 X G M2N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_2 M2N1 G M2N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_3 M2N2 G M2N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_4 M2N3 G M2N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_5 M2N4 G M2N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_6 M2N5 G M2N6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_7 M2N6 G M2N7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_8 M2N7 G M2N8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_9 M2N8 G M2N9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_10 M2N9 G M2N10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_11 M2N10 G M2N11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_12 M2N11 G M2N12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_13 M2N12 G M2N13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_14 M2N13 G M2N14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_15 M2N14 G M2N15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_16 M2N15 G M2N16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_17 M2N16 G M2N17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_18 M2N17 G M2N18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_19 M2N18 G M2N19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_20 M2N19 G M2N20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2_21 M2N20 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: the reference's long-channel nodes
CWG G VSS 5f
CWB BP VSS 5f

* start-up: SK charges K while the reference is off and NS pulls BP down; NK1-NK2 sense G, the
* reference's slowest node (about 2 pF of long-channel gate), and release BP only once G is up.
* SK on T28 (two steps of Vsg) and the stacked, narrow NK1-NK2 give SK the advantage over NK's
* leakage at every corner; static cost SK's current, under 1 nA at ff, 70 C.
XSK K T28 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK1 K G NKS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK2 NKS G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS BP K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* boosted start-up: during BOOST a 1/300 copy of PBB (1 to 3.5 nA) also pulls K up, against
* NK: K rises only while G is still low, so a reference that a slow supply ramp left off (sf,
* 70 C: it started by itself only 20 ms after a 10 ms ramp) starts at the first entry, and a
* running one is left alone (K stays under 4 mV at ss, 0 C)
XSKB K BPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- boost level: NB0, two nMOS in series (L = 20 um) gated by BOOST, in strong inversion at
* Vgs = VDD, needs no reference: I(PBB) 0.30 uA at ss, 0 C to 1.0 uA at ff, 70 C. Boosted
* mirrors on BPB at L = 0.5, so none leaks with BPB at VDD when hot. CBPB (1 pF) sets the
* release: when BOOST falls BPB recharges through PBB alone, and the boost decays as C nUt / t.
XNB0_1 BPB BOOST NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB0_2 NB1 BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBB BPB BPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XCBPB VDD BPB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- OTA: lvt pMOS pair on diode loads: I1 on D1 (the VFB side), I2 on D2 (the tap side).
* Quiescent tail 2 I_u (about 1 nA at tt, 1.2 nA at ff, 70 C); boosted + PBB / 8 (about 40 nA
* at ss, 0 C to 125 nA at ff, 70 C).
XPT TAIL BP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* boosted tail: 1/8 of PBB (w 1 against 8), L = 0.5 so that it does not leak with BPB at VDD
XPTB TAIL BPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: lvt, w/l = 2 keeps it in weak inversion at the quiescent tail; its well NWP sits on
* VDD for codes 0 to 7 (the body effect lifts TAIL clear of the diode loads at the low taps,
* hot) and on TAIL for codes 8 to 15 (so that TAIL stays under VDD at code 15, 1.1 V, 0 C)
XMI1 D1 VFB TAIL NWP sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 D2 SEL TAIL NWP sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pair's n-well (3 x 4 um around both devices) and its junction to the substrate
XDNWT VSS NWP sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14
* well switches on the code's top bit: SWV ties NWP to VDD while TQ3 = 0, SWT to TAIL while
* TQ3 = 1. Standard-Vt, L = 1 on SWT: its leakage from VDD into TAIL with TQ3 = 0 adds to the
* tail, and the output stage mirrors it
XSWV NWP TQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWT NWP TQ3B TAIL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode loads: two lvt units each (w=1 l=1, m=2): half the current density of one unit lowers
* D1 and D2 by n Ut ln 2 (about 27 mV hot), the pair's drain-source room at code 0, fs, 70 C,
* where slow nMOS lift the loads' Vgs to 250 mV (one unit left the rail at code 0 1.10 steps
* high there with the 7-unit header). Units, not a wider device: the mirrors copy unit to unit.
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output stage: class A, current mode: header 7 I1, pull-down 5 I2, so the net current
* into VRET is 7 I1 - 5 I2. Ratios are unit copies (m): the kit's bins give a w=4 pMOS 54 mV
* more |Vt| than a w=1. 7:5 puts the zero-error point (I1 = I2) at a net source of one tail,
* the middle of the array's load from cold (near 0) to sf_hot (about 1.7 tails), so the rail's
* standing error is under half a tail's worth either way; 6:5 (half a tail) left it low at
* sf_hot under mismatch (hold SNM 29.4 mV at code trim - 1, the design-failure notes).
* pull-down: 10 units on D2's 2, so 5 I2: its current is capped at 5 x the tail by the tail's
* own bias mirror (5 I_tb, 0.2 to 0.6 uA boosted; 5 I_t, 5 to 9 nA quiescent)
XNPD VRET D2 PDS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* RETEN = 0 cuts the pull-down from VSS: in active mode (VFB at VDD, I2 = the tail) it
* would draw 5 tails against the bypass
XNRS PDS RETEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* header drive: NH (2 units on D1's 2) copies I1 into the pMOS diode PD on H; the header is
* 7 units of PD
XNH H D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD H H VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* header: 7 x PD. w=1 l=1 units keep H's capacitance small: H's pole gm(PD) / C(H) stays
* above the loop's unity-gain frequency 6 gm(branch) / C(VRET)
XPH VRET H VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=7
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate: D1, D2 and H runs
CWO D2 VSS 5f
CWD D1 VSS 5f
CWH H VSS 5f

* ---- bypass: hvt for low off-leakage into VRET in retention; W = 20 for active mode
XPBY VRET BYP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* wire load estimate: VRET run to the array
CWV VRET VSS 20f

.ends retgen
