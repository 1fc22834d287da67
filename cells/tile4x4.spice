* tile4x4: 4 x 4 bitcells with their row footers, mirrored and abutted
.subckt tile4x4 BL0 BLB0 RBL0 BL1 BLB1 RBL1 BL2 BLB2 RBL2 BL3 BLB3 RBL3
+ WL0 RWL0 FOOT0 WL1 RWL1 FOOT1 WL2 RWL2 FOOT2 WL3 RWL3 FOOT3 VRET VNW VSS
* row 0
XC00 BL0 BLB0 RBL0 WL0 RWL0 VRET VGR0 VNW VSS bitcell
XC01 BL1 BLB1 RBL1 WL0 RWL0 VRET VGR0 VNW VSS bitcell
XC02 BL2 BLB2 RBL2 WL0 RWL0 VRET VGR0 VNW VSS bitcell
XC03 BL3 BLB3 RBL3 WL0 RWL0 VRET VGR0 VNW VSS bitcell
XF0 VGR0 FOOT0 VSS rowfoot
* row 1
XC10 BL0 BLB0 RBL0 WL1 RWL1 VRET VGR1 VNW VSS bitcell
XC11 BL1 BLB1 RBL1 WL1 RWL1 VRET VGR1 VNW VSS bitcell
XC12 BL2 BLB2 RBL2 WL1 RWL1 VRET VGR1 VNW VSS bitcell
XC13 BL3 BLB3 RBL3 WL1 RWL1 VRET VGR1 VNW VSS bitcell
XF1 VGR1 FOOT1 VSS rowfoot
* row 2
XC20 BL0 BLB0 RBL0 WL2 RWL2 VRET VGR2 VNW VSS bitcell
XC21 BL1 BLB1 RBL1 WL2 RWL2 VRET VGR2 VNW VSS bitcell
XC22 BL2 BLB2 RBL2 WL2 RWL2 VRET VGR2 VNW VSS bitcell
XC23 BL3 BLB3 RBL3 WL2 RWL2 VRET VGR2 VNW VSS bitcell
XF2 VGR2 FOOT2 VSS rowfoot
* row 3
XC30 BL0 BLB0 RBL0 WL3 RWL3 VRET VGR3 VNW VSS bitcell
XC31 BL1 BLB1 RBL1 WL3 RWL3 VRET VGR3 VNW VSS bitcell
XC32 BL2 BLB2 RBL2 WL3 RWL3 VRET VGR3 VNW VSS bitcell
XC33 BL3 BLB3 RBL3 WL3 RWL3 VRET VGR3 VNW VSS bitcell
XF3 VGR3 FOOT3 VSS rowfoot
* wire load estimate: row lines
CW_WL0 WL0 VSS 2.2f
CW_RWL0 RWL0 VSS 2.2f
CW_FOOT0 FOOT0 VSS 2.2f
CW_VGR0 VGR0 VSS 1.9f
CW_WL1 WL1 VSS 2.2f
CW_RWL1 RWL1 VSS 2.2f
CW_FOOT1 FOOT1 VSS 2.2f
CW_VGR1 VGR1 VSS 1.9f
CW_WL2 WL2 VSS 2.2f
CW_RWL2 RWL2 VSS 2.2f
CW_FOOT2 FOOT2 VSS 2.2f
CW_VGR2 VGR2 VSS 1.9f
CW_WL3 WL3 VSS 2.2f
CW_RWL3 RWL3 VSS 2.2f
CW_FOOT3 FOOT3 VSS 2.2f
CW_VGR3 VGR3 VSS 1.9f
* wire load estimate: column lines
CW_BL0 BL0 VSS 1.6f
CW_BLB0 BLB0 VSS 1.6f
CW_RBL0 RBL0 VSS 1.6f
CW_BL1 BL1 VSS 1.6f
CW_BLB1 BLB1 VSS 1.6f
CW_RBL1 RBL1 VSS 1.6f
CW_BL2 BL2 VSS 1.6f
CW_BLB2 BLB2 VSS 1.6f
CW_RBL2 RBL2 VSS 1.6f
CW_BL3 BL3 VSS 1.6f
CW_BLB3 BLB3 VSS 1.6f
CW_RBL3 RBL3 VSS 1.6f
.ends tile4x4
