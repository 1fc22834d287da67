* decoder: address latches, static 4-to-16 decoder and row drivers with sleep clamps

* ---- gates ------------------------------------------------------------------------------
* Each gate has its sizes fixed in its own subcircuit: a subcircuit parameter that reaches a
* kit device (w = wp) makes ngspice expand every instance on its own, in a time that grows
* with the square of their number (the sense-amplifier bench's netlist took 17 s to read with
* such parameters, 5 s without).

* inverter 0.42/0.84: the address latches' inverters
.subckt dec_inv A Y VDDP VNW VSS
XP Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_inv

* inverter 0.64/1.26: a predecoder's output
.subckt dec_inv_pre A Y VDDP VNW VSS
XP Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN Y A VSS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends dec_inv_pre

* inverter 0.84/1.68: GN, along the four address latches
.subckt dec_inv_g A Y VDDP VNW VSS
XP Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN Y A VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dec_inv_g

* inverter 4/4: the WL and RWL enable inverters
.subckt dec_inv_en A Y VDDP VNW VSS
XP Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN Y A VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dec_inv_en

* inverter 5/5: the FOOT enable inverter
.subckt dec_inv_enf A Y VDDP VNW VSS
XP Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XN Y A VSS  VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dec_inv_enf

* NAND2: input A on the nMOS next to the output
* NAND2 0.64/0.64: a predecoder's NAND2
.subckt dec_nand2 A B Y VDDP VNW VSS
XPA Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPB Y B VDDP VNW sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNA Y A NM   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB NM B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends dec_nand2

* NAND2 0.84/0.64: a row's select NAND2
.subckt dec_nand2_row A B Y VDDP VNW VSS
XPA Y A VDDP VNW sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPB Y B VDDP VNW sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNA Y A NM   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB NM B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dec_nand2_row

* row driver NOR2: S (row select, early and static) on the pMOS at VDDP, E (the enable,
* late) on the pMOS next to the output, so the series node is already at VDDP when E falls
* NOR2 0.5/2: the WL and RWL drivers
.subckt dec_drv S E Y VDDP VNW VSS
XPS M  S VDDP VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE Y  E M    VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS Y  S VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNE Y  E VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dec_drv

* NOR2 0.5/3: the FOOT driver
.subckt dec_drv_foot S E Y VDDP VNW VSS
XPS M  S VDDP VNW sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XPE Y  E M    VNW sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS Y  S VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XNE Y  E VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dec_drv_foot

* NOR4 for the latch enable: G = !(CLK | WLEN | RDEN | FEN). CLK is on the nMOS and on the
* pMOS next to the output: closing (G falling) is one parallel nMOS, about 60 ps; reopening
* through four series pMOS is slow on purpose, it follows the row lines' fall
.subckt dec_nor4 A B C D Y VDDP VNW VSS
XPD M1 D VDDP VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPC M2 C M1   VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB M3 B M2   VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA Y  A M3   VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y  A VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB Y  B VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y  C VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND Y  D VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_nor4

* address latch, transparent while G = 1 (GN = 0): a clocked inverter on the pin (gates
* only), node X = !A, the output inverter AL = A, a clocked feedback inverter that holds X
* while G = 0, and ALB for the predecoders' complement. Minimum sizes: each output drives two
* predecoder NAND2 inputs.
.subckt dec_alat A G GN AL ALB VDDP VNW VSS
XP1 N1 A  VDDP VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 X  GN N1   VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 X  G  N2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N2 A  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 X  AL  VDDP VNW VSS dec_inv
* feedback: weak (0.42 both), enabled while G = 0
XP3 N3 AL VDDP VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 X  G  N3   VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 X  GN N4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 N4 AL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2 AL ALB VDDP VNW VSS dec_inv
.ends dec_alat

* one row: select NAND2, three drivers, three clamps. WL and RWL pMOS 2 um in series (about
* 1 um effective) for their 35 fF and 21 fF loads (RDEN to RWL, enable inverter and driver,
* 0.45 ns at tt, 1.16 ns at ss_cold); FOOT, 55 fF, gets 3 um. nMOS 0.5 um each: a row line
* falls through one of two parallel nMOS.
.subckt dec_row PA PB WLENB RDENB FENB SLEEP WL RWL FOOT VDDP VNW VSS
XS  PA PB SELN VDDP VNW VSS dec_nand2_row
XDW SELN WLENB WL   VDDP VNW VSS dec_drv
XDR SELN RDENB RWL  VDDP VNW VSS dec_drv
XDF SELN FENB  FOOT VDDP VNW VSS dec_drv_foot
* clamps: minimum nMOS; they only hold a line already low, and add 0.2 fF of drain
XCW WL   SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR RWL  SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF FOOT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load estimate: SELN to the three drivers, 6 um at 0.12 fF/um
CW_S SELN VSS 0.7f
.ends dec_row

* ---- the decoder ----------------------------------------------------------------------
.subckt decoder A0 A1 A2 A3 CLK WLEN RDEN FEN SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13
+ FOOT14 FOOT15 VDDP VDD VSS
* latch enable: G = 1 only while CLK, WLEN, RDEN and FEN are all low
XG  CLK WLEN RDEN FEN G VDDP VDD VSS dec_nor4
XGN G GN VDDP VDD VSS dec_inv_g
* wire load estimate: G and GN along four latches, 20 um at 0.12 fF/um
CW_G  G  VSS 2.4f
CW_GN GN VSS 2.4f
XL0 A0 G GN L0 L0B VDDP VDD VSS dec_alat
XL1 A1 G GN L1 L1B VDDP VDD VSS dec_alat
XL2 A2 G GN L2 L2B VDDP VDD VSS dec_alat
XL3 A3 G GN L3 L3B VDDP VDD VSS dec_alat
* predecoders: PA<i> = (A1 A0 == i), PB<j> = (A3 A2 == j); the inverter drives four row NAND2
* inputs (0.84 + 0.64 um each) and 54 um of wire along the rows
XPA0N L0B L1B PA0N VDDP VDD VSS dec_nand2
XPA1N L0  L1B PA1N VDDP VDD VSS dec_nand2
XPA2N L0B L1  PA2N VDDP VDD VSS dec_nand2
XPA3N L0  L1  PA3N VDDP VDD VSS dec_nand2
XPB0N L2B L3B PB0N VDDP VDD VSS dec_nand2
XPB1N L2  L3B PB1N VDDP VDD VSS dec_nand2
XPB2N L2B L3  PB2N VDDP VDD VSS dec_nand2
XPB3N L2  L3  PB3N VDDP VDD VSS dec_nand2
XPA0 PA0N PA0 VDDP VDD VSS dec_inv_pre
XPA1 PA1N PA1 VDDP VDD VSS dec_inv_pre
XPA2 PA2N PA2 VDDP VDD VSS dec_inv_pre
XPA3 PA3N PA3 VDDP VDD VSS dec_inv_pre
XPB0 PB0N PB0 VDDP VDD VSS dec_inv_pre
XPB1 PB1N PB1 VDDP VDD VSS dec_inv_pre
XPB2 PB2N PB2 VDDP VDD VSS dec_inv_pre
XPB3 PB3N PB3 VDDP VDD VSS dec_inv_pre
* wire load estimate: predecoded lines along the 16-row decoder, 54 um at 0.12 fF/um
CW_PA0 PA0 VSS 6.5f
CW_PA1 PA1 VSS 6.5f
CW_PA2 PA2 VSS 6.5f
CW_PA3 PA3 VSS 6.5f
CW_PB0 PB0 VSS 6.5f
CW_PB1 PB1 VSS 6.5f
CW_PB2 PB2 VSS 6.5f
CW_PB3 PB3 VSS 6.5f
* enable inverters: each drives 16 driver E inputs (2.5 um of gate for WL and RWL, 3.5 um
* for FOOT, about 70 and 95 fF with the wire): fan-out about 5. The nMOS pulls the enable
* bar down, which raises the row line; the pMOS lowers it at the end of the access
XEW WLEN WLENB VDDP VDD VSS dec_inv_en
XER RDEN RDENB VDDP VDD VSS dec_inv_en
XEF FEN  FENB  VDDP VDD VSS dec_inv_enf
* wire load estimate: enable-bar lines along the 16 rows, 54 um at 0.12 fF/um
CW_WLENB WLENB VSS 6.5f
CW_RDENB RDENB VSS 6.5f
CW_FENB  FENB  VSS 6.5f
* rows: row 4 j + i is selected by PA<i> and PB<j>
XR0  PA0 PB0 WLENB RDENB FENB SLEEP WL0  RWL0  FOOT0  VDDP VDD VSS dec_row
XR1  PA1 PB0 WLENB RDENB FENB SLEEP WL1  RWL1  FOOT1  VDDP VDD VSS dec_row
XR2  PA2 PB0 WLENB RDENB FENB SLEEP WL2  RWL2  FOOT2  VDDP VDD VSS dec_row
XR3  PA3 PB0 WLENB RDENB FENB SLEEP WL3  RWL3  FOOT3  VDDP VDD VSS dec_row
XR4  PA0 PB1 WLENB RDENB FENB SLEEP WL4  RWL4  FOOT4  VDDP VDD VSS dec_row
XR5  PA1 PB1 WLENB RDENB FENB SLEEP WL5  RWL5  FOOT5  VDDP VDD VSS dec_row
XR6  PA2 PB1 WLENB RDENB FENB SLEEP WL6  RWL6  FOOT6  VDDP VDD VSS dec_row
XR7  PA3 PB1 WLENB RDENB FENB SLEEP WL7  RWL7  FOOT7  VDDP VDD VSS dec_row
XR8  PA0 PB2 WLENB RDENB FENB SLEEP WL8  RWL8  FOOT8  VDDP VDD VSS dec_row
XR9  PA1 PB2 WLENB RDENB FENB SLEEP WL9  RWL9  FOOT9  VDDP VDD VSS dec_row
XR10 PA2 PB2 WLENB RDENB FENB SLEEP WL10 RWL10 FOOT10 VDDP VDD VSS dec_row
XR11 PA3 PB2 WLENB RDENB FENB SLEEP WL11 RWL11 FOOT11 VDDP VDD VSS dec_row
XR12 PA0 PB3 WLENB RDENB FENB SLEEP WL12 RWL12 FOOT12 VDDP VDD VSS dec_row
XR13 PA1 PB3 WLENB RDENB FENB SLEEP WL13 RWL13 FOOT13 VDDP VDD VSS dec_row
XR14 PA2 PB3 WLENB RDENB FENB SLEEP WL14 RWL14 FOOT14 VDDP VDD VSS dec_row
XR15 PA3 PB3 WLENB RDENB FENB SLEEP WL15 RWL15 FOOT15 VDDP VDD VSS dec_row
.ends decoder
