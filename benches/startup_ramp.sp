startup_ramp: retention entry after the supply ramps from 0 V with every node at 0 V
* VDD (and the buffers' supply) ramps from 0 to its corner value in 10 us; every node of the
* generator and the array starts at 0 V (uic): the reference must start from the ramp itself,
* with nothing preset. The array's cells start with a 20 mV imbalance in the checkerboard's
* sense, so that they power up holding it as the bypass lifts VRET with VDD. Entry comes at
* te = 6 ms, as in the start-up bench: the bypass opens at te, RETEN rises 0.1 us later and
* BOOST 0.2 us later for 12 us, then 160 us of retention. Gear with a 2 us step bound.
* Prints the same figures as the start-up bench, and the tap SEL's distance from its code at
* entry (sel_err_mv): the ladder's own settling after power-up, which at ss, 0 C takes far
* longer than te (the architecture's power-up wait).
.include $ROOT/model/trim_codes.spice
.include $ROOT/top/array16x16.spice
.option gmin=1e-15
.param te = 6m
.options klu method=gear
.param tq0 = {trim_code - 2*floor(trim_code/2)}
.param tq1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param tq2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param tq3 = {floor(trim_code/8)}
vdd VDD 0 pwl(0 0 10u {vdd})
vtb VTB 0 pwl(0 0 10u {vdd})
vcode CODE 0 {trim_code}
* digital inputs through the kit's buffer, on VDD
vs_tq0 S_TQ0 0 pwl(0 0 10u {vdd*tq0})
xb_tq0 S_TQ0 0 0 VTB VTB TQ0 sky130_fd_sc_hd__buf_2
vs_tq1 S_TQ1 0 pwl(0 0 10u {vdd*tq1})
xb_tq1 S_TQ1 0 0 VTB VTB TQ1 sky130_fd_sc_hd__buf_2
vs_tq2 S_TQ2 0 pwl(0 0 10u {vdd*tq2})
xb_tq2 S_TQ2 0 0 VTB VTB TQ2 sky130_fd_sc_hd__buf_2
vs_tq3 S_TQ3 0 pwl(0 0 10u {vdd*tq3})
xb_tq3 S_TQ3 0 0 VTB VTB TQ3 sky130_fd_sc_hd__buf_2
vs_byp S_BYP 0 pwl(0 0 {te} 0 {te+0.2n} {vdd})
xb_byp S_BYP 0 0 VTB VTB BYP_N sky130_fd_sc_hd__buf_2
vs_ret S_RET 0 pwl(0 0 {te+0.1u} 0 {te+0.1002u} {vdd})
xb_ret S_RET 0 0 VTB VTB RETEN sky130_fd_sc_hd__buf_2
vs_bst S_BST 0 pwl(0 0 {te+0.2u} 0 {te+0.2002u} {vdd} {te+12.2u} {vdd} {te+12.2002u} 0)
xb_bst S_BST 0 0 VTB VTB BOOST sky130_fd_sc_hd__buf_2
* the generator, its supply through an ammeter; VFB tied to VRET as one level up
vm_gen VDD VDD_GEN 0
xgen TQ0 TQ1 TQ2 TQ3 RETEN BOOST BYP_N VRET VRET VDD_GEN 0 retgen
* the array's retention load through an ammeter
vm_arr VRET VRETA 0
xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VRETA VRETA 0 array16x16
* the checkerboard as a 20 mV imbalance at t = 0
.ic v(xa.xt00.xc00.q)=0.02 v(xa.xt00.xc00.qb)=0 v(xa.xt00.xc01.q)=0 v(xa.xt00.xc01.qb)=0.02
+ v(xa.xt00.xc02.q)=0.02 v(xa.xt00.xc02.qb)=0 v(xa.xt00.xc03.q)=0 v(xa.xt00.xc03.qb)=0.02
+ v(xa.xt00.xc10.q)=0 v(xa.xt00.xc10.qb)=0.02 v(xa.xt00.xc11.q)=0.02 v(xa.xt00.xc11.qb)=0
+ v(xa.xt00.xc12.q)=0 v(xa.xt00.xc12.qb)=0.02 v(xa.xt00.xc13.q)=0.02 v(xa.xt00.xc13.qb)=0
+ v(xa.xt00.xc20.q)=0.02 v(xa.xt00.xc20.qb)=0 v(xa.xt00.xc21.q)=0 v(xa.xt00.xc21.qb)=0.02
+ v(xa.xt00.xc22.q)=0.02 v(xa.xt00.xc22.qb)=0 v(xa.xt00.xc23.q)=0 v(xa.xt00.xc23.qb)=0.02
+ v(xa.xt00.xc30.q)=0 v(xa.xt00.xc30.qb)=0.02 v(xa.xt00.xc31.q)=0.02 v(xa.xt00.xc31.qb)=0
+ v(xa.xt00.xc32.q)=0 v(xa.xt00.xc32.qb)=0.02 v(xa.xt00.xc33.q)=0.02 v(xa.xt00.xc33.qb)=0
+ v(xa.xt01.xc00.q)=0.02 v(xa.xt01.xc00.qb)=0 v(xa.xt01.xc01.q)=0 v(xa.xt01.xc01.qb)=0.02
+ v(xa.xt01.xc02.q)=0.02 v(xa.xt01.xc02.qb)=0 v(xa.xt01.xc03.q)=0 v(xa.xt01.xc03.qb)=0.02
+ v(xa.xt01.xc10.q)=0 v(xa.xt01.xc10.qb)=0.02 v(xa.xt01.xc11.q)=0.02 v(xa.xt01.xc11.qb)=0
+ v(xa.xt01.xc12.q)=0 v(xa.xt01.xc12.qb)=0.02 v(xa.xt01.xc13.q)=0.02 v(xa.xt01.xc13.qb)=0
+ v(xa.xt01.xc20.q)=0.02 v(xa.xt01.xc20.qb)=0 v(xa.xt01.xc21.q)=0 v(xa.xt01.xc21.qb)=0.02
+ v(xa.xt01.xc22.q)=0.02 v(xa.xt01.xc22.qb)=0 v(xa.xt01.xc23.q)=0 v(xa.xt01.xc23.qb)=0.02
+ v(xa.xt01.xc30.q)=0 v(xa.xt01.xc30.qb)=0.02 v(xa.xt01.xc31.q)=0.02 v(xa.xt01.xc31.qb)=0
+ v(xa.xt01.xc32.q)=0 v(xa.xt01.xc32.qb)=0.02 v(xa.xt01.xc33.q)=0.02 v(xa.xt01.xc33.qb)=0
+ v(xa.xt02.xc00.q)=0.02 v(xa.xt02.xc00.qb)=0 v(xa.xt02.xc01.q)=0 v(xa.xt02.xc01.qb)=0.02
+ v(xa.xt02.xc02.q)=0.02 v(xa.xt02.xc02.qb)=0 v(xa.xt02.xc03.q)=0 v(xa.xt02.xc03.qb)=0.02
+ v(xa.xt02.xc10.q)=0 v(xa.xt02.xc10.qb)=0.02 v(xa.xt02.xc11.q)=0.02 v(xa.xt02.xc11.qb)=0
+ v(xa.xt02.xc12.q)=0 v(xa.xt02.xc12.qb)=0.02 v(xa.xt02.xc13.q)=0.02 v(xa.xt02.xc13.qb)=0
+ v(xa.xt02.xc20.q)=0.02 v(xa.xt02.xc20.qb)=0 v(xa.xt02.xc21.q)=0 v(xa.xt02.xc21.qb)=0.02
+ v(xa.xt02.xc22.q)=0.02 v(xa.xt02.xc22.qb)=0 v(xa.xt02.xc23.q)=0 v(xa.xt02.xc23.qb)=0.02
+ v(xa.xt02.xc30.q)=0 v(xa.xt02.xc30.qb)=0.02 v(xa.xt02.xc31.q)=0.02 v(xa.xt02.xc31.qb)=0
+ v(xa.xt02.xc32.q)=0 v(xa.xt02.xc32.qb)=0.02 v(xa.xt02.xc33.q)=0.02 v(xa.xt02.xc33.qb)=0
+ v(xa.xt03.xc00.q)=0.02 v(xa.xt03.xc00.qb)=0 v(xa.xt03.xc01.q)=0 v(xa.xt03.xc01.qb)=0.02
+ v(xa.xt03.xc02.q)=0.02 v(xa.xt03.xc02.qb)=0 v(xa.xt03.xc03.q)=0 v(xa.xt03.xc03.qb)=0.02
+ v(xa.xt03.xc10.q)=0 v(xa.xt03.xc10.qb)=0.02 v(xa.xt03.xc11.q)=0.02 v(xa.xt03.xc11.qb)=0
+ v(xa.xt03.xc12.q)=0 v(xa.xt03.xc12.qb)=0.02 v(xa.xt03.xc13.q)=0.02 v(xa.xt03.xc13.qb)=0
+ v(xa.xt03.xc20.q)=0.02 v(xa.xt03.xc20.qb)=0 v(xa.xt03.xc21.q)=0 v(xa.xt03.xc21.qb)=0.02
+ v(xa.xt03.xc22.q)=0.02 v(xa.xt03.xc22.qb)=0 v(xa.xt03.xc23.q)=0 v(xa.xt03.xc23.qb)=0.02
+ v(xa.xt03.xc30.q)=0 v(xa.xt03.xc30.qb)=0.02 v(xa.xt03.xc31.q)=0.02 v(xa.xt03.xc31.qb)=0
+ v(xa.xt03.xc32.q)=0 v(xa.xt03.xc32.qb)=0.02 v(xa.xt03.xc33.q)=0.02 v(xa.xt03.xc33.qb)=0
+ v(xa.xt10.xc00.q)=0.02 v(xa.xt10.xc00.qb)=0 v(xa.xt10.xc01.q)=0 v(xa.xt10.xc01.qb)=0.02
+ v(xa.xt10.xc02.q)=0.02 v(xa.xt10.xc02.qb)=0 v(xa.xt10.xc03.q)=0 v(xa.xt10.xc03.qb)=0.02
+ v(xa.xt10.xc10.q)=0 v(xa.xt10.xc10.qb)=0.02 v(xa.xt10.xc11.q)=0.02 v(xa.xt10.xc11.qb)=0
+ v(xa.xt10.xc12.q)=0 v(xa.xt10.xc12.qb)=0.02 v(xa.xt10.xc13.q)=0.02 v(xa.xt10.xc13.qb)=0
+ v(xa.xt10.xc20.q)=0.02 v(xa.xt10.xc20.qb)=0 v(xa.xt10.xc21.q)=0 v(xa.xt10.xc21.qb)=0.02
+ v(xa.xt10.xc22.q)=0.02 v(xa.xt10.xc22.qb)=0 v(xa.xt10.xc23.q)=0 v(xa.xt10.xc23.qb)=0.02
+ v(xa.xt10.xc30.q)=0 v(xa.xt10.xc30.qb)=0.02 v(xa.xt10.xc31.q)=0.02 v(xa.xt10.xc31.qb)=0
+ v(xa.xt10.xc32.q)=0 v(xa.xt10.xc32.qb)=0.02 v(xa.xt10.xc33.q)=0.02 v(xa.xt10.xc33.qb)=0
+ v(xa.xt11.xc00.q)=0.02 v(xa.xt11.xc00.qb)=0 v(xa.xt11.xc01.q)=0 v(xa.xt11.xc01.qb)=0.02
+ v(xa.xt11.xc02.q)=0.02 v(xa.xt11.xc02.qb)=0 v(xa.xt11.xc03.q)=0 v(xa.xt11.xc03.qb)=0.02
+ v(xa.xt11.xc10.q)=0 v(xa.xt11.xc10.qb)=0.02 v(xa.xt11.xc11.q)=0.02 v(xa.xt11.xc11.qb)=0
+ v(xa.xt11.xc12.q)=0 v(xa.xt11.xc12.qb)=0.02 v(xa.xt11.xc13.q)=0.02 v(xa.xt11.xc13.qb)=0
+ v(xa.xt11.xc20.q)=0.02 v(xa.xt11.xc20.qb)=0 v(xa.xt11.xc21.q)=0 v(xa.xt11.xc21.qb)=0.02
+ v(xa.xt11.xc22.q)=0.02 v(xa.xt11.xc22.qb)=0 v(xa.xt11.xc23.q)=0 v(xa.xt11.xc23.qb)=0.02
+ v(xa.xt11.xc30.q)=0 v(xa.xt11.xc30.qb)=0.02 v(xa.xt11.xc31.q)=0.02 v(xa.xt11.xc31.qb)=0
+ v(xa.xt11.xc32.q)=0 v(xa.xt11.xc32.qb)=0.02 v(xa.xt11.xc33.q)=0.02 v(xa.xt11.xc33.qb)=0
+ v(xa.xt12.xc00.q)=0.02 v(xa.xt12.xc00.qb)=0 v(xa.xt12.xc01.q)=0 v(xa.xt12.xc01.qb)=0.02
+ v(xa.xt12.xc02.q)=0.02 v(xa.xt12.xc02.qb)=0 v(xa.xt12.xc03.q)=0 v(xa.xt12.xc03.qb)=0.02
+ v(xa.xt12.xc10.q)=0 v(xa.xt12.xc10.qb)=0.02 v(xa.xt12.xc11.q)=0.02 v(xa.xt12.xc11.qb)=0
+ v(xa.xt12.xc12.q)=0 v(xa.xt12.xc12.qb)=0.02 v(xa.xt12.xc13.q)=0.02 v(xa.xt12.xc13.qb)=0
+ v(xa.xt12.xc20.q)=0.02 v(xa.xt12.xc20.qb)=0 v(xa.xt12.xc21.q)=0 v(xa.xt12.xc21.qb)=0.02
+ v(xa.xt12.xc22.q)=0.02 v(xa.xt12.xc22.qb)=0 v(xa.xt12.xc23.q)=0 v(xa.xt12.xc23.qb)=0.02
+ v(xa.xt12.xc30.q)=0 v(xa.xt12.xc30.qb)=0.02 v(xa.xt12.xc31.q)=0.02 v(xa.xt12.xc31.qb)=0
+ v(xa.xt12.xc32.q)=0 v(xa.xt12.xc32.qb)=0.02 v(xa.xt12.xc33.q)=0.02 v(xa.xt12.xc33.qb)=0
+ v(xa.xt13.xc00.q)=0.02 v(xa.xt13.xc00.qb)=0 v(xa.xt13.xc01.q)=0 v(xa.xt13.xc01.qb)=0.02
+ v(xa.xt13.xc02.q)=0.02 v(xa.xt13.xc02.qb)=0 v(xa.xt13.xc03.q)=0 v(xa.xt13.xc03.qb)=0.02
+ v(xa.xt13.xc10.q)=0 v(xa.xt13.xc10.qb)=0.02 v(xa.xt13.xc11.q)=0.02 v(xa.xt13.xc11.qb)=0
+ v(xa.xt13.xc12.q)=0 v(xa.xt13.xc12.qb)=0.02 v(xa.xt13.xc13.q)=0.02 v(xa.xt13.xc13.qb)=0
+ v(xa.xt13.xc20.q)=0.02 v(xa.xt13.xc20.qb)=0 v(xa.xt13.xc21.q)=0 v(xa.xt13.xc21.qb)=0.02
+ v(xa.xt13.xc22.q)=0.02 v(xa.xt13.xc22.qb)=0 v(xa.xt13.xc23.q)=0 v(xa.xt13.xc23.qb)=0.02
+ v(xa.xt13.xc30.q)=0 v(xa.xt13.xc30.qb)=0.02 v(xa.xt13.xc31.q)=0.02 v(xa.xt13.xc31.qb)=0
+ v(xa.xt13.xc32.q)=0 v(xa.xt13.xc32.qb)=0.02 v(xa.xt13.xc33.q)=0.02 v(xa.xt13.xc33.qb)=0
+ v(xa.xt20.xc00.q)=0.02 v(xa.xt20.xc00.qb)=0 v(xa.xt20.xc01.q)=0 v(xa.xt20.xc01.qb)=0.02
+ v(xa.xt20.xc02.q)=0.02 v(xa.xt20.xc02.qb)=0 v(xa.xt20.xc03.q)=0 v(xa.xt20.xc03.qb)=0.02
+ v(xa.xt20.xc10.q)=0 v(xa.xt20.xc10.qb)=0.02 v(xa.xt20.xc11.q)=0.02 v(xa.xt20.xc11.qb)=0
+ v(xa.xt20.xc12.q)=0 v(xa.xt20.xc12.qb)=0.02 v(xa.xt20.xc13.q)=0.02 v(xa.xt20.xc13.qb)=0
+ v(xa.xt20.xc20.q)=0.02 v(xa.xt20.xc20.qb)=0 v(xa.xt20.xc21.q)=0 v(xa.xt20.xc21.qb)=0.02
+ v(xa.xt20.xc22.q)=0.02 v(xa.xt20.xc22.qb)=0 v(xa.xt20.xc23.q)=0 v(xa.xt20.xc23.qb)=0.02
+ v(xa.xt20.xc30.q)=0 v(xa.xt20.xc30.qb)=0.02 v(xa.xt20.xc31.q)=0.02 v(xa.xt20.xc31.qb)=0
+ v(xa.xt20.xc32.q)=0 v(xa.xt20.xc32.qb)=0.02 v(xa.xt20.xc33.q)=0.02 v(xa.xt20.xc33.qb)=0
+ v(xa.xt21.xc00.q)=0.02 v(xa.xt21.xc00.qb)=0 v(xa.xt21.xc01.q)=0 v(xa.xt21.xc01.qb)=0.02
+ v(xa.xt21.xc02.q)=0.02 v(xa.xt21.xc02.qb)=0 v(xa.xt21.xc03.q)=0 v(xa.xt21.xc03.qb)=0.02
+ v(xa.xt21.xc10.q)=0 v(xa.xt21.xc10.qb)=0.02 v(xa.xt21.xc11.q)=0.02 v(xa.xt21.xc11.qb)=0
+ v(xa.xt21.xc12.q)=0 v(xa.xt21.xc12.qb)=0.02 v(xa.xt21.xc13.q)=0.02 v(xa.xt21.xc13.qb)=0
+ v(xa.xt21.xc20.q)=0.02 v(xa.xt21.xc20.qb)=0 v(xa.xt21.xc21.q)=0 v(xa.xt21.xc21.qb)=0.02
+ v(xa.xt21.xc22.q)=0.02 v(xa.xt21.xc22.qb)=0 v(xa.xt21.xc23.q)=0 v(xa.xt21.xc23.qb)=0.02
+ v(xa.xt21.xc30.q)=0 v(xa.xt21.xc30.qb)=0.02 v(xa.xt21.xc31.q)=0.02 v(xa.xt21.xc31.qb)=0
+ v(xa.xt21.xc32.q)=0 v(xa.xt21.xc32.qb)=0.02 v(xa.xt21.xc33.q)=0.02 v(xa.xt21.xc33.qb)=0
+ v(xa.xt22.xc00.q)=0.02 v(xa.xt22.xc00.qb)=0 v(xa.xt22.xc01.q)=0 v(xa.xt22.xc01.qb)=0.02
+ v(xa.xt22.xc02.q)=0.02 v(xa.xt22.xc02.qb)=0 v(xa.xt22.xc03.q)=0 v(xa.xt22.xc03.qb)=0.02
+ v(xa.xt22.xc10.q)=0 v(xa.xt22.xc10.qb)=0.02 v(xa.xt22.xc11.q)=0.02 v(xa.xt22.xc11.qb)=0
+ v(xa.xt22.xc12.q)=0 v(xa.xt22.xc12.qb)=0.02 v(xa.xt22.xc13.q)=0.02 v(xa.xt22.xc13.qb)=0
+ v(xa.xt22.xc20.q)=0.02 v(xa.xt22.xc20.qb)=0 v(xa.xt22.xc21.q)=0 v(xa.xt22.xc21.qb)=0.02
+ v(xa.xt22.xc22.q)=0.02 v(xa.xt22.xc22.qb)=0 v(xa.xt22.xc23.q)=0 v(xa.xt22.xc23.qb)=0.02
+ v(xa.xt22.xc30.q)=0 v(xa.xt22.xc30.qb)=0.02 v(xa.xt22.xc31.q)=0.02 v(xa.xt22.xc31.qb)=0
+ v(xa.xt22.xc32.q)=0 v(xa.xt22.xc32.qb)=0.02 v(xa.xt22.xc33.q)=0.02 v(xa.xt22.xc33.qb)=0
+ v(xa.xt23.xc00.q)=0.02 v(xa.xt23.xc00.qb)=0 v(xa.xt23.xc01.q)=0 v(xa.xt23.xc01.qb)=0.02
+ v(xa.xt23.xc02.q)=0.02 v(xa.xt23.xc02.qb)=0 v(xa.xt23.xc03.q)=0 v(xa.xt23.xc03.qb)=0.02
+ v(xa.xt23.xc10.q)=0 v(xa.xt23.xc10.qb)=0.02 v(xa.xt23.xc11.q)=0.02 v(xa.xt23.xc11.qb)=0
+ v(xa.xt23.xc12.q)=0 v(xa.xt23.xc12.qb)=0.02 v(xa.xt23.xc13.q)=0.02 v(xa.xt23.xc13.qb)=0
+ v(xa.xt23.xc20.q)=0.02 v(xa.xt23.xc20.qb)=0 v(xa.xt23.xc21.q)=0 v(xa.xt23.xc21.qb)=0.02
+ v(xa.xt23.xc22.q)=0.02 v(xa.xt23.xc22.qb)=0 v(xa.xt23.xc23.q)=0 v(xa.xt23.xc23.qb)=0.02
+ v(xa.xt23.xc30.q)=0 v(xa.xt23.xc30.qb)=0.02 v(xa.xt23.xc31.q)=0.02 v(xa.xt23.xc31.qb)=0
+ v(xa.xt23.xc32.q)=0 v(xa.xt23.xc32.qb)=0.02 v(xa.xt23.xc33.q)=0.02 v(xa.xt23.xc33.qb)=0
+ v(xa.xt30.xc00.q)=0.02 v(xa.xt30.xc00.qb)=0 v(xa.xt30.xc01.q)=0 v(xa.xt30.xc01.qb)=0.02
+ v(xa.xt30.xc02.q)=0.02 v(xa.xt30.xc02.qb)=0 v(xa.xt30.xc03.q)=0 v(xa.xt30.xc03.qb)=0.02
+ v(xa.xt30.xc10.q)=0 v(xa.xt30.xc10.qb)=0.02 v(xa.xt30.xc11.q)=0.02 v(xa.xt30.xc11.qb)=0
+ v(xa.xt30.xc12.q)=0 v(xa.xt30.xc12.qb)=0.02 v(xa.xt30.xc13.q)=0.02 v(xa.xt30.xc13.qb)=0
+ v(xa.xt30.xc20.q)=0.02 v(xa.xt30.xc20.qb)=0 v(xa.xt30.xc21.q)=0 v(xa.xt30.xc21.qb)=0.02
+ v(xa.xt30.xc22.q)=0.02 v(xa.xt30.xc22.qb)=0 v(xa.xt30.xc23.q)=0 v(xa.xt30.xc23.qb)=0.02
+ v(xa.xt30.xc30.q)=0 v(xa.xt30.xc30.qb)=0.02 v(xa.xt30.xc31.q)=0.02 v(xa.xt30.xc31.qb)=0
+ v(xa.xt30.xc32.q)=0 v(xa.xt30.xc32.qb)=0.02 v(xa.xt30.xc33.q)=0.02 v(xa.xt30.xc33.qb)=0
+ v(xa.xt31.xc00.q)=0.02 v(xa.xt31.xc00.qb)=0 v(xa.xt31.xc01.q)=0 v(xa.xt31.xc01.qb)=0.02
+ v(xa.xt31.xc02.q)=0.02 v(xa.xt31.xc02.qb)=0 v(xa.xt31.xc03.q)=0 v(xa.xt31.xc03.qb)=0.02
+ v(xa.xt31.xc10.q)=0 v(xa.xt31.xc10.qb)=0.02 v(xa.xt31.xc11.q)=0.02 v(xa.xt31.xc11.qb)=0
+ v(xa.xt31.xc12.q)=0 v(xa.xt31.xc12.qb)=0.02 v(xa.xt31.xc13.q)=0.02 v(xa.xt31.xc13.qb)=0
+ v(xa.xt31.xc20.q)=0.02 v(xa.xt31.xc20.qb)=0 v(xa.xt31.xc21.q)=0 v(xa.xt31.xc21.qb)=0.02
+ v(xa.xt31.xc22.q)=0.02 v(xa.xt31.xc22.qb)=0 v(xa.xt31.xc23.q)=0 v(xa.xt31.xc23.qb)=0.02
+ v(xa.xt31.xc30.q)=0 v(xa.xt31.xc30.qb)=0.02 v(xa.xt31.xc31.q)=0.02 v(xa.xt31.xc31.qb)=0
+ v(xa.xt31.xc32.q)=0 v(xa.xt31.xc32.qb)=0.02 v(xa.xt31.xc33.q)=0.02 v(xa.xt31.xc33.qb)=0
+ v(xa.xt32.xc00.q)=0.02 v(xa.xt32.xc00.qb)=0 v(xa.xt32.xc01.q)=0 v(xa.xt32.xc01.qb)=0.02
+ v(xa.xt32.xc02.q)=0.02 v(xa.xt32.xc02.qb)=0 v(xa.xt32.xc03.q)=0 v(xa.xt32.xc03.qb)=0.02
+ v(xa.xt32.xc10.q)=0 v(xa.xt32.xc10.qb)=0.02 v(xa.xt32.xc11.q)=0.02 v(xa.xt32.xc11.qb)=0
+ v(xa.xt32.xc12.q)=0 v(xa.xt32.xc12.qb)=0.02 v(xa.xt32.xc13.q)=0.02 v(xa.xt32.xc13.qb)=0
+ v(xa.xt32.xc20.q)=0.02 v(xa.xt32.xc20.qb)=0 v(xa.xt32.xc21.q)=0 v(xa.xt32.xc21.qb)=0.02
+ v(xa.xt32.xc22.q)=0.02 v(xa.xt32.xc22.qb)=0 v(xa.xt32.xc23.q)=0 v(xa.xt32.xc23.qb)=0.02
+ v(xa.xt32.xc30.q)=0 v(xa.xt32.xc30.qb)=0.02 v(xa.xt32.xc31.q)=0.02 v(xa.xt32.xc31.qb)=0
+ v(xa.xt32.xc32.q)=0 v(xa.xt32.xc32.qb)=0.02 v(xa.xt32.xc33.q)=0.02 v(xa.xt32.xc33.qb)=0
+ v(xa.xt33.xc00.q)=0.02 v(xa.xt33.xc00.qb)=0 v(xa.xt33.xc01.q)=0 v(xa.xt33.xc01.qb)=0.02
+ v(xa.xt33.xc02.q)=0.02 v(xa.xt33.xc02.qb)=0 v(xa.xt33.xc03.q)=0 v(xa.xt33.xc03.qb)=0.02
+ v(xa.xt33.xc10.q)=0 v(xa.xt33.xc10.qb)=0.02 v(xa.xt33.xc11.q)=0.02 v(xa.xt33.xc11.qb)=0
+ v(xa.xt33.xc12.q)=0 v(xa.xt33.xc12.qb)=0.02 v(xa.xt33.xc13.q)=0.02 v(xa.xt33.xc13.qb)=0
+ v(xa.xt33.xc20.q)=0.02 v(xa.xt33.xc20.qb)=0 v(xa.xt33.xc21.q)=0 v(xa.xt33.xc21.qb)=0.02
+ v(xa.xt33.xc22.q)=0.02 v(xa.xt33.xc22.qb)=0 v(xa.xt33.xc23.q)=0 v(xa.xt33.xc23.qb)=0.02
+ v(xa.xt33.xc30.q)=0 v(xa.xt33.xc30.qb)=0.02 v(xa.xt33.xc31.q)=0.02 v(xa.xt33.xc31.qb)=0
+ v(xa.xt33.xc32.q)=0 v(xa.xt33.xc32.qb)=0.02 v(xa.xt33.xc33.q)=0.02 v(xa.xt33.xc33.qb)=0
.save v(VDD) v(VRET) v(CODE) v(xgen.G3) v(xgen.SEL) i(vm_gen) i(vm_arr)
.control
* te = 6 ms (the .param above); retention is followed for 160 us after entry
tran 20n 6.16m 0 2u uic
let te = 6m
let vd = v(vdd)[length(time) - 1]
let code = v(code)[0]
let target = (code + 4) * vd / 30
let step = vd / 30
let floorv = target - step
* the reference's nMOS bias line G3 at entry beside its level at the end: equal when the
* reference has started and settled before entry; near 0 when it has not started
meas tran g3_entry find v(xgen.g3) at=5.99m
meas tran g3_end avg v(xgen.g3) from=6.15m to=6.16m
let g3_entry_mv = g3_entry * 1000
let g3_end_mv = g3_end * 1000
echo "g3_entry_mv = $&g3_entry_mv"
echo "g3_end_mv = $&g3_end_mv"
* settling: last time after the bypass opens that the rail is more than one step from its code
let err = abs(v(vret) - target) - step
let n = length(time)
let i = n - 1
let tlast = te
while i > 0
  if time[i] < te
    break
  end
  if err[i] > 0
    let tlast = time[i]
    break
  end
  let i = i - 1
end
let t_settle_us = (tlast - te) * 1e6
echo "t_settle_us = $&t_settle_us"
meas tran sel_te find v(xgen.sel) at=5.99m
let sel_err_mv = (sel_te - target) * 1000
echo "sel_err_mv = $&sel_err_mv"
meas tran vret_min min v(vret) from=6m to=6.16m
let vret_min_mv = vret_min * 1000
let floor_mv = floorv * 1000
let target_mv = target * 1000
echo "vret_min_mv = $&vret_min_mv"
echo "floor_mv = $&floor_mv"
echo "target_mv = $&target_mv"
meas tran vret_end avg v(vret) from=6.15m to=6.16m
let vret_end_mv = vret_end * 1000
echo "vret_end_mv = $&vret_end_mv"
* the block's own supply current in retention: its VDD current less what it delivers to VRET
meas tran ivdd avg i(vm_gen) from=6.15m to=6.16m
meas tran iarr avg i(vm_arr) from=6.15m to=6.16m
let i_gen_na = (ivdd - iarr) * 1e9
let i_load_na = iarr * 1e9
echo "i_gen_na = $&i_gen_na"
* the same 20 us earlier: 160 us after entry the current is still settling (the settled
* figure is the retention bench's, 2 ms after entry); i_gen_settle_pct is the change between
* the two windows against the later, and a settled record is within 5 %
meas tran ivdd_prev avg i(vm_gen) from=6.13m to=6.14m
meas tran iarr_prev avg i(vm_arr) from=6.13m to=6.14m
let i_gen_prev_na = (ivdd_prev - iarr_prev) * 1e9
let i_gen_settle_pct = 100 * (i_gen_prev_na - i_gen_na) / i_gen_na
echo "i_gen_prev_na = $&i_gen_prev_na"
echo "i_gen_settle_pct = $&i_gen_settle_pct"
echo "i_load_na = $&i_load_na"
* its points over the last 50 us: least, greatest, and the share of consecutive increments that
* reverse sign (a ringing record reverses at every point: 1)
let ig = i(vm_gen) - i(vm_arr)
let nn = length(time)
let lo = 1
let hi = -1
let npts = 0
let nflip = 0
let dprev = 0
let j = 1
while j < nn
  if time[j] >= 6.11m
    if ig[j] < lo
      let lo = ig[j]
    end
    if ig[j] > hi
      let hi = ig[j]
    end
    let d = ig[j] - ig[j - 1]
    if npts > 0
      if d * dprev < 0
        let nflip = nflip + 1
      end
    end
    let dprev = d
    let npts = npts + 1
  end
  let j = j + 1
end
let i_gen_lo_na = lo * 1e9
let i_gen_hi_na = hi * 1e9
let i_gen_flips = nflip / (npts - 1)
echo "i_gen_lo_na = $&i_gen_lo_na"
echo "i_gen_hi_na = $&i_gen_hi_na"
echo "i_gen_flips = $&i_gen_flips"
.endc
.end
