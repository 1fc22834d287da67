* pgate: the periphery's hvt header and the VREF decoupling
.subckt pgate PG_N VDD VDDP VREF VSS
* header: hvt, 400 um for about 90 Ohm at ss, 1.1 V, 0 C and 0.4 nA off at ff, 1.3 V, 70 C;
* m = 80 shares one mismatch draw, which does not matter here
XH   VDDP PG_N VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=80
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* VREF decoupling: three 22 x 22 um MIM plates, about 1.0 pF each (2 fF/um2 plus
* perimeter), 3.0 pF in all (at least 1.5 pF): the 16 StrongARM kickbacks of a read move
* VREF by under 10 mV at every corner (2 pF gave 13 mV at ff, 1.3 V, 70 C). With the largest
* stated source impedance, 20 kOhm, VREF recovers with a 60 ns time constant. Top plate on
* VREF, bottom plate (metal 3, the one with substrate capacitance) on VSS.
XC1  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends pgate
