* sa: StrongARM sense amplifier of one column, with its hold latch and sleep clamp
.subckt sa RBL VREF SAE SLEEP Q VDDP VDD VSS
* ---- StrongARM latch -----------------------------------------------------------------
* tail: 2 um so the pair's source falls within about 100 ps of SAE; the input pair, not the
* tail, sets the current
XM0  T    SAE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: nfet_01v8_lvt, since VREF and RBL sit 0.15 to 0.35 V under VDD: with a
* standard-Vt pair, VREF at VDD - 0.35 V (0.75 V at ss, 1.1 V, 0 C) left about 0.1 V of
* overdrive and a 7 ns decision. 2.0/0.15: at 1.0/0.15 a read of 0s at VREF = VDD - 0.35 V
* took up to 6.3 ns from SAE to Q at ss, 0 C (a wrong Q at the end of a 15 ns clock-high
* phase, in a run at a 100 ps step); 2.0 gives 3.8 ns on the same draw and cuts the pair's
* Vt mismatch by a factor of 1.4. The gate
* charge that the wider pair would pull from RBL and VREF is cancelled by the neutralisers
* below, so the reference's kickback stays under 10 mV
XM1  P    RBL  T    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2  PB   VREF T    VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled nMOS: 1 um, regeneration gain once P and PB have fallen one Vt
XM3  ON   OP   P    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  OP   ON   PB   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pMOS: 0.84 um restores the winning output to VDDP in about 100 ps at ss
XM5  ON   OP   VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM6  OP   ON   VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset pMOS on the outputs and the pair's drains while SAE = 0: minimum width, the nodes
* have a whole clock-low phase to precharge; resetting P and PB too leaves no memory of the
* previous decision (no hysteresis)
XM7  ON   SAE  VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8  OP   SAE  VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9  P    SAE  VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 PB   SAE  VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- SR output latch: QI = !((ON & QIB) | SLEEP), QIB = !(OP & QI) ------------------
* ON falling (RBL > VREF) sets QI = 1; OP falling resets it; both high (SAE = 0) holds.
* The two latch inputs are the same gate sizes on ON and OP, so the StrongARM sees equal
* loads. nMOS 0.64 against pMOS 0.42 puts the inputs' switching point low, so the common dip
* of ON and OP before regeneration does not reach it. SLEEP forces QI = 0 in a complementary
* AOI21 (no ratioed fight).
XL1  QI   ON   LA   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XL2  LA   QIB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XL3  QI   SLEEP VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4  QI   ON   LU   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5  QI   QIB  LU   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6  LU   SLEEP VDDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL7  QIB  OP   LB   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XL8  LB   QI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XL9  QIB  OP   VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL10 QIB  QI   VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- Q driver and clamp ---------------------------------------------------------------
* Q = !QIB: 1.0/0.5 um drives the output wire (about 20 fF to the macro pin) and one
* flip-flop's D in about 150 ps at ss
XQ1  Q    QIB  VDDP VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2  Q    QIB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp: holds Q at VSS while SLEEP = 1 with VDDP off; in the wake, QIB = 1 already, so the
* driver never fights it
XQ3  Q    SLEEP VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- kickback neutralisers ----------------------------------------------------------
* When SAE rises, the tail pulls T from about VDD - Vt to 0 and the input devices' channels
* fill: their gates take charge from RBL and VREF. RBL floats at that moment (15 fF, its
* precharge off), so a read of a 1 lost 88 mV of its 150 mV margin at VREF = VDD - 0.15 V
* (tt, 1.0 um pair) and wrong decisions followed under mismatch. Each input carries a
* replica of its input device whose source and drain are SAE: its channel empties as SAE
* rises while the input device's fills, so the gate charge on RBL and VREF stays nearly
* constant. With 1.0 um devices RBL's dip fell from 88 to 15 mV and VREF's from 5 to 1 mV
* (tt); the 2.0 um pair and replicas keep the same ratio. SAE carries about 100 fF more.
XK1  SAE  RBL  SAE  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2  SAE  VREF SAE  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load estimate: internal nodes of a 4 um wide column slice, 0.12 fF/um
CW_ON  ON  VSS 0.5f
CW_OP  OP  VSS 0.5f
CW_P   P   VSS 0.3f
CW_PB  PB  VSS 0.3f
.ends sa
