* timing: the self-timed access, CLK and the qualifiers RDQ, WRQ to the enables in order

* ---- gates ------------------------------------------------------------------------------
* Each gate has its sizes fixed in its own subcircuit (the decoder says why).
* inverter 0.42/0.84
.subckt tim_inv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tim_inv

* inverter 1.26/0.42: CLKB, skewed to fall early in CLK's rise
.subckt tim_inv_skew A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends tim_inv_skew

* inverter 1/1: the replica's quarter-scale enable inverter
.subckt tim_inv_rep A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tim_inv_rep

* inverter 1/2: PCR_N's driver
.subckt tim_inv_pcr A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tim_inv_pcr

* inverter 1.5/3: the enable output drivers
.subckt tim_inv_drv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends tim_inv_drv

* inverter 8/16: SAE's driver
.subckt tim_inv_sae A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=16 l=0.15
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tim_inv_sae

* NAND2 0.84/0.84
.subckt tim_nand2 A B Y VDDP VSS
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A NM   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB NM B VSS VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tim_nand2

* NAND2 4/4: SAE's gate
.subckt tim_nand2_sae A B Y VDDP VSS
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA Y A NM   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB NM B VSS VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tim_nand2_sae

* NOR2 0.42/1.26
.subckt tim_nor2 A B Y VDDP VSS
XPB M  B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA Y  A M    VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y  A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y  B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tim_nor2

* NOR2 0.42/0.84: the qualifier latch's output
.subckt tim_nor2_lat A B Y VDDP VSS
XPB M  B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA Y  A M    VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y  A VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y  B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tim_nor2_lat

* qualifier latch, transparent while CK = 0: clocked inverter on D (gates only), X = !D;
* Q = NOR2(X, CLR), so CLR = 1 forces Q = 0 whatever the clock; a weak clocked feedback
* inverter holds X = !Q while CK = 1
.subckt tim_lat D CK CKB CLR Q VDDP VSS
XP1 N1 D   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 X  CK  N1   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 X  CKB N2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 N2 D   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO  X  CLR Q VDDP VSS tim_nor2_lat
XP3 N3 Q   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 X  CKB N3   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 X  CK  N4   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 N4 Q   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tim_lat

* replica R of the enable-to-row-line path (non-inverting)
.subckt tim_rep IN OUT VDDP VSS
* the enable output driver (as WLEN's and RDEN's, 1.5/3), into the enable wire
XI1 IN  R1 VDDP VSS tim_inv_drv
* wire load estimate: enable wire into the decoder, 25 um at 0.12 fF/um
CW_R1 R1 VSS 3f
* the full decoder enable inverter's input (4/4 um) on the enable wire, and a quarter-scale
* copy of it (1/1 um) ...
XL1P VDDP R1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1N VSS  R1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2 R1  R2 VDDP VSS tim_inv_rep
* ... with a quarter of its load: four row-driver E inputs (2 um pMOS, 0.5 um nMOS)
XL2P VDDP R2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2N VSS  R2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate: a quarter of the enable-bar line, 13.5 um at 0.12 fF/um
CW_R2 R2 VSS 1.6f
* full row driver: two 2 um pMOS in series (the select input on, at VSS), 0.5 um nMOS
XP3S R3M VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3E R3  R2  R3M  VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3  R3  R2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3S R3  VSS VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* a word line's load: 32 access gates of 0.42/0.15 (one 13.44 um gate), clamp drain
XL3 VSS R3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
+ ad=3.9 as=3.9 pd=27.46 ps=27.46
* wire load estimate: a row line across four tiles, 4 x 2.2 fF
CW_R3 R3 VSS 8.8f
XI4 R3  OUT VDDP VSS tim_inv
.ends tim_rep

* SAE delay: a plain inverter chain with MOS loads: eight minimum inverters, each loading
* the next and a 1 x 0.8 um nMOS gate (about 7 fF), so every edge stays sharp and
* the delay tracks the corner's drive. Sized for the read bitline at ss_cold: RWL to RBL at
* VREF - 100 mV takes 1.3 ns there, RDEN to RWL 1.2 ns, and RDEN to SAE is 4.4 ns, which
* leaves about 2 ns of margin (the periphery's design notes).
.subckt tim_sdly IN OUT VDDP VSS
XD1 IN  S1  VDDP VSS tim_inv
XC1 VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 S1  S2  VDDP VSS tim_inv
XC2 VSS S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 S2  S3  VDDP VSS tim_inv
XC3 VSS S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 S3  S4  VDDP VSS tim_inv
XC4 VSS S4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5 S4  S5  VDDP VSS tim_inv
XC5 VSS S5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6 S5  S6  VDDP VSS tim_inv
XC6 VSS S6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7 S6  S7  VDDP VSS tim_inv
XC7 VSS S7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD8 S7  OUT VDDP VSS tim_inv
.ends tim_sdly

* ---- the timing block -------------------------------------------------------------------
.subckt timing CLK RDQ WRQ SLEEP PCW_N PCR_N WEN WLEN RDEN FEN SAE VDDP VSS
* CLKB closes the qualifier latches' nMOS side: skewed (1.26 um nMOS, 0.42 um pMOS) so that it
* falls early in CLK's rise. At 0.42/0.84 it fell only once CLK passed about 0.8 V; on the
* 6 ns CLK edge of ss, 1.1 V, 0 C (a buf_2 on the macro's CLK load) RDQ rising 4 ns after
* the write's edge got into the open latch and a read ran inside the write
XCK  CLK CLKB VDDP VSS tim_inv_skew
XLR  RDQ CLK CLKB SLEEP RQ VDDP VSS tim_lat
XLW  WRQ CLK CLKB SLEEP WQ VDDP VSS tim_lat
* the access window: CLK on the nMOS next to the output, the early qualifier below it
XGR  CLK RQ RGON VDDP VSS tim_nand2
XGW  CLK WQ WGON VDDP VSS tim_nand2
XRG  RGON RGO VDDP VSS tim_inv
XWG  WGON WGO VDDP VSS tim_inv
* ---- write ----
XRW1 WGO D1 VDDP VSS tim_rep
XRW2 D1  D2 VDDP VSS tim_rep
* PCW_N: 16 precharge columns (three pMOS gates each, about 60 fF with the wire)
XOW  WGO D2 PCWB VDDP VSS tim_nor2
XPCW PCWB PCW_N VDDP VSS tim_inv_drv
* WEN: 16 write drivers, about 50 fF with the wire
XEN1 D1 D1B VDDP VSS tim_inv
XEN2 D1B WEN VDDP VSS tim_inv_drv
* WLEN: the decoder's WL enable inverter (4/4 um) and 25 um of wire
XAW  WGO D2 WLENB VDDP VSS tim_nand2
XWL  WLENB WLEN VDDP VSS tim_inv_drv
* ---- read ----
* FEN: the decoder's FOOT enable inverter (5/5 um) and 25 um of wire
XFE  RGON FEN VDDP VSS tim_inv_drv
XRR1 RGO E1 VDDP VSS tim_rep
* PCR_N: 16 read-bitline precharge gates, about 30 fF with the wire
XOR  RGO E1 PCRB VDDP VSS tim_nor2
XPCR PCRB PCR_N VDDP VSS tim_inv_pcr
* RDEN: taken from FEN itself, so it rises only once FEN has (the footers turn on first) and
* falls with RGO; it drives the decoder's RWL enable inverter (4/4 um) and 25 um of wire
XAR  FEN RGO RDENB VDDP VSS tim_nand2
XRD  RDENB RDEN VDDP VSS tim_inv_drv
* SAE: the plain delay after RDEN, gated by RGO so that SAE falls with CLK
XSD  RDEN S VDDP VSS tim_sdly
XAS  RGO S SAEB VDDP VSS tim_nand2_sae
* SAE drives 16 StrongARM tails (2 um), four reset pMOS each (4 x 0.42 um) and two 2 um
* kickback neutralisers each, about 200 fF. With a 3/6 um driver SAE took 2 ns to rise at
* ss, 1.1 V, 0 C; the tail then turned on while the reset pMOS were still half on, a
* strongly driven P fell alone and dragged OP down through the cross-coupled nMOS's gate,
* and a read of a 1 at VREF = VDD - 0.15 V resolved late or wrong. 8/16 um gives a sharp edge
XSA  SAEB SAE VDDP VSS tim_inv_sae
* wire load estimate: outputs along the 16 columns, 64 um at 0.12 fF/um, and internal nets
CW_PCW PCW_N VSS 7.7f
CW_PCR PCR_N VSS 7.7f
CW_WEN WEN   VSS 7.7f
CW_SAE SAE   VSS 7.7f
CW_WLEN WLEN VSS 3f
CW_RDEN RDEN VSS 3f
CW_FEN  FEN  VSS 3f
CW_CK  CLK   VSS 2f
CW_CKB CLKB  VSS 1f
.ends timing
