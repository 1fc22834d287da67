* three cells as Magic's ext2spice writes them (pins in its own order, junction areas given)
.subckt sky130_fd_sc_hd__dfxtp_1 VPWR VGND Q CLK D VPB VNB
X0 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__nor2_1 Y A B VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
C0 Y A 0.1f
.ends
.subckt sky130_fd_sc_hd__inv_1 Y A VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
.ends
