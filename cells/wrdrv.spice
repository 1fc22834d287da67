* wrdrv: one column's write driver, with its data latch
.subckt wrdrv D CLK WEN BL BLB VDDP VSS
* G = NOR(CLK, WEN), skewed to fall early in CLK's rise: a 1.26 um nMOS on CLK against
* 0.42 um series pMOS. With minimum nMOS and 0.84 um pMOS, G fell only once CLK passed about
* 0.8 V; on the 3 ns CLK edge of ss, 1.1 V, 0 C (16 columns on one pin) the latch closed
* 1.5 ns after CLK crossed VDD/2 and took a D that changed 0.4 ns after it. G's rise at the
* end of a write is not critical: it only reopens the latch after WEN has fallen.
XGP1 GP1 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XGP2 G   WEN GP1  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XGN1 G   CLK VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
XGN2 G   WEN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* GB = not G
XIP  GB  G   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XIN  GB  G   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* input clocked inverter: X = not D while G = 1; D on the outer gates, as the data arrives
* before the clock. The pull-up also passes a pMOS on CLK itself, which turns off as soon
* as CLK is within |Vtp| of VDDP, before G and GB have switched
XDP1 DP  D   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XDP3 DC  CLK DP   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XDP2 X   GB  DC   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XDN2 X   G   DN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDN1 DN  D   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* DL = not X: drives the BLB stack and the keeper
XLP  DL  X   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XLN  DL  X   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* keeper: clocked inverter DL -> X while G = 0; long channel so that it is weak
XKP1 KP  DL  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKP2 X   G   KP   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKN2 X   GB  KN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKN1 KN  DL  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
CX  X  VSS 0.5f
CDL DL VSS 0.5f
* bitline drivers: two 1.0 um nMOS in series pull a 15 fF bitline below the cell's
* write-trip (about 0.4 V) in under 1 ns at ss, 1.1 V; WEN on the inner gate next to the
* bitline so that data settles the outer node before the write opens
XB1 BL  WEN BS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB2 BS  X   VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XBB1 BLB WEN BBS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XBB2 BBS DL  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends wrdrv
