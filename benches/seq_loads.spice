* seq_loads: what the sequencer's outputs and the clock pin drive in the macro, for the benches
* of the sequencer (retpath, seq_timing): pgate on PG_N, timing (its RDQ/WRQ latches close at
* CLK rising), the decoder (address latches on CLK), sixteen write drivers (each 2.52 um of CLK
* gate) with their precharge, and the generator's and sense amplifiers' gates on TQ, BYP_N,
* RETEN, BOOST and SLEEP. Nets: CLK, RDQ, WRQ, TQ0..TQ3, PG_N, SLEEP, RETEN, BOOST, BYP_N, the
* supply VDD, the address AZ and data DIN (driven by the bench); VDDP, WEN, WLEN, RDEN, FEN, SAE
* and the others are made here. Included at the top level of a deck.
vrefs VREFC 0 {vdd-0.25}
xpg PG_N VDD VDDP VREFC 0 pgate
xtim CLK RDQ WRQ SLEEP PCW_N PCR_N WEN WLEN RDEN FEN SAE VDDP 0 timing
xdec AZ AZ AZ AZ CLK WLEN RDEN FEN SLEEP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ FOOT0 FOOT1 FOOT2 FOOT3 FOOT4 FOOT5 FOOT6 FOOT7 FOOT8 FOOT9 FOOT10 FOOT11 FOOT12 FOOT13 FOOT14 FOOT15
+ VDDP VDD 0 decoder
* sixteen columns' write drivers (CLK loads) and precharge (bitlines held)
xw0 DIN CLK WEN BL0 BLB0 VDDP 0 wrdrv
xp0 BL0 BLB0 RBL0 PCW_N PCR_N VDDP precharge
xw1 DIN CLK WEN BL1 BLB1 VDDP 0 wrdrv
xp1 BL1 BLB1 RBL1 PCW_N PCR_N VDDP precharge
xw2 DIN CLK WEN BL2 BLB2 VDDP 0 wrdrv
xp2 BL2 BLB2 RBL2 PCW_N PCR_N VDDP precharge
xw3 DIN CLK WEN BL3 BLB3 VDDP 0 wrdrv
xp3 BL3 BLB3 RBL3 PCW_N PCR_N VDDP precharge
xw4 DIN CLK WEN BL4 BLB4 VDDP 0 wrdrv
xp4 BL4 BLB4 RBL4 PCW_N PCR_N VDDP precharge
xw5 DIN CLK WEN BL5 BLB5 VDDP 0 wrdrv
xp5 BL5 BLB5 RBL5 PCW_N PCR_N VDDP precharge
xw6 DIN CLK WEN BL6 BLB6 VDDP 0 wrdrv
xp6 BL6 BLB6 RBL6 PCW_N PCR_N VDDP precharge
xw7 DIN CLK WEN BL7 BLB7 VDDP 0 wrdrv
xp7 BL7 BLB7 RBL7 PCW_N PCR_N VDDP precharge
xw8 DIN CLK WEN BL8 BLB8 VDDP 0 wrdrv
xp8 BL8 BLB8 RBL8 PCW_N PCR_N VDDP precharge
xw9 DIN CLK WEN BL9 BLB9 VDDP 0 wrdrv
xp9 BL9 BLB9 RBL9 PCW_N PCR_N VDDP precharge
xw10 DIN CLK WEN BL10 BLB10 VDDP 0 wrdrv
xp10 BL10 BLB10 RBL10 PCW_N PCR_N VDDP precharge
xw11 DIN CLK WEN BL11 BLB11 VDDP 0 wrdrv
xp11 BL11 BLB11 RBL11 PCW_N PCR_N VDDP precharge
xw12 DIN CLK WEN BL12 BLB12 VDDP 0 wrdrv
xp12 BL12 BLB12 RBL12 PCW_N PCR_N VDDP precharge
xw13 DIN CLK WEN BL13 BLB13 VDDP 0 wrdrv
xp13 BL13 BLB13 RBL13 PCW_N PCR_N VDDP precharge
xw14 DIN CLK WEN BL14 BLB14 VDDP 0 wrdrv
xp14 BL14 BLB14 RBL14 PCW_N PCR_N VDDP precharge
xw15 DIN CLK WEN BL15 BLB15 VDDP 0 wrdrv
xp15 BL15 BLB15 RBL15 PCW_N PCR_N VDDP precharge
* the generator's gates on the sequencer's outputs (cells/retgen.spice): TQ0..TQ3 into the
* selector's transmission gates (16, 8, 4, 2 of 0.42/1 um, half on each polarity) and a local
* inverter (0.42/0.5 um); TQ3 also the boost cut (1/0.15 um pMOS); BYP_N the bypass (hvt
* 20/0.35 um); RETEN the pull-down's enable (4/0.15 um); BOOST two 0.42/10 um nMOS. SLEEP the
* sixteen sense amplifiers' SR latch and Q clamp (2 x 0.42 um nMOS, 0.84 um pMOS each)
xlq0n 0 TQ0 0 0 sky130_fd_pr__nfet_01v8 w=3.78 l=1 ad=1.1 as=1.1 pd=8.1 ps=8.1
xlq0p VDD TQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=1 ad=1.1 as=1.1 pd=8.1 ps=8.1
xlq1n 0 TQ1 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.8 ps=4.8
xlq1p VDD TQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.8 ps=4.8
xlq2n 0 TQ2 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xlq2p VDD TQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
xlq3n 0 TQ3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.3 ps=2.3
xlq3p VDD TQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.84 l=0.5 ad=0.53 as=0.53 pd=4.3 ps=4.3
xlbyp VDD BYP_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlren 0 RETEN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlbst 0 BOOST 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlslpn 0 SLEEP 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
xlslpp VDD SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
