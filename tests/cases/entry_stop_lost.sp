entry_stop_lost: a cell that loses its bit, in the other sense
* As entry_stop_known, but xc11 (even: Q high) flips at 200 us to Q = 0.45 V, QB = 0.5 V and
* stays: bit_margin_mv -50 (a lost bit reads negative), at the end -50.
.param vd = 1.2
.param tgt = {7 * vd / 30}
vdd VDD 0 {vd}
vcode CODE 0 3
vhalf VHALF 0 {vd/2}
vbyp BYP_N 0 pwl(0 0 5.25u 0 5.2502u {vd})
vbst BOOST 0 pwl(0 0 5.25u 0 5.2502u {vd} 217.25u {vd} 217.2502u 0)
* the generator draws 1 uA from VDD and delivers 2 nA to VRET: i_stop_na 998
vm_gen G 0 0
ig 0 G 1u
vm_arr A 0 0
ia 0 A 2n
* the rail: 230 mV at 8 us (the entry's first 10 us), 270 mV at 100 us and 300 mV at 150 us
* (while stopped), +16 mV (0.4 step) at 250 us (after the boost), else on its code
vret VRET 0 pwl(0 {tgt} 7.9u {tgt} 8u 0.23 8.1u {tgt} 99.9u {tgt} 100u 0.27 100.1u {tgt}
+ 149.9u {tgt} 150u 0.30 150.1u {tgt} 249.9u {tgt} 250u {tgt + 0.016} 250.1u {tgt} 317.3u {tgt})
* a cell holding Q and QB (parameters), and the cell whose margin the case sets
.subckt chold qv=1 qbv=0
vq q 0 {qv}
vqb qb 0 {qbv}
.ends chold
.subckt cflip
vq q 0 pwl(0 1 200u 1 200.1u 0.45)
vqb qb 0 pwl(0 0 200u 0 200.1u 0.5)
.ends cflip
.subckt tstand
xc00 chold qv=1 qbv=0
xc01 chold qv=0 qbv=1
xc02 chold qv=1 qbv=0
xc03 chold qv=0 qbv=1
xc10 chold qv=0 qbv=1
xc11 cflip
xc12 chold qv=0 qbv=1
xc13 chold qv=1 qbv=0
xc20 chold qv=1 qbv=0
xc21 chold qv=0 qbv=1
xc22 chold qv=1 qbv=0
xc23 chold qv=0 qbv=1
xc30 chold qv=0 qbv=1
xc31 chold qv=1 qbv=0
xc32 chold qv=0 qbv=1
xc33 chold qv=1 qbv=0
.ends tstand
xa tstand
