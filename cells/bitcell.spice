* bitcell: 9T multi-threshold retention cell of sram16x16 (design notes: "Cell: bitcell, rowfoot, tile4x4").
* Diffusion: single finger, 0.29 um beyond the gate: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* Sizes: W and L in um.

* One half of the storage loop: the inverter IN -> OUT and the access device from BL to OUT.
* The cell is two of these, each with its own mismatch draw; the SNM bench opens the loop on
* exactly these devices.
.subckt bitcell_half IN OUT BL WL VRET VNW VSS
* pull-up: L = 0.3 sets its weak-inversion current level with the pull-down's (the pfet_01v8
* passes about 100 times more at L = 0.15 and 100 times less at L = 0.5, at a 0.28 V rail);
* shorter favours the sf lobe, longer the fs lobe. Well on VNW = VRET.
XP  OUT IN  VRET VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* pull-down: L = 0.25, where the nfet_01v8's weak-inversion current is near its least per W/L
* (reverse short-channel effect) while its strong-inversion drive stays high: W = 0.84 holds
* the node that a precharged bitline pulls through the open access device (strong-inversion
* ratio 0.8 to the access; at L = 1 it was 0.15 and 13 of 60 write-margin samples flipped at the
* start of the sweep) and matches the pull-up in retention
XN  OUT IN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* access: W = 0.64 so that it overpowers the pull-up in a write (write-trip about 290 mV in the
* worst of 12 samples at ss, 1.1 V, where 0.42 gave 183 mV); at L = 0.15 its off leakage from
* the bitline stays well under the pull-up's current in retention
XA  BL  WL  OUT  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45
.ends bitcell_half

.subckt bitcell BL BLB RBL WL RWL VRET VGR VNW VSS
* P0 N0 N2: drives Q from QB, access from BL
X0  QB Q  BL  WL VRET VNW VSS bitcell_half
* P1 N1 N3: drives QB from Q, access from BLB
X1  Q  QB BLB WL VRET VNW VSS bitcell_half
* N4: read access, lvt for read current at 1.1 V; 0.42 um keeps the RWL load low
XN4 RBL RWL RS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* N5: read driver, gate on QB, so the read never loads the storage nodes' DC balance
XN5 RS  QB  VGR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends bitcell
