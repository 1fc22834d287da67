retention_no_load: the retention stand-in with the array's ammeter missing
* i(vm_arr) does not exist, so the generator's current cannot be formed and the bench's
* control must not print i_gen_na.
.param trim_code = 3
.param code_sel = {trim_code}
.param vd = 1.2
.param tgt = {(code_sel + 4) * vd / 30}
vdd VDD 0 {vd}
vcode CODE 0 {code_sel}
* the sequencer's entry edge and BOOST's fall as the bench reads them (BYP_N and BOOST crossing
* VDD / 2): the entry at 5.25 us, BOOST's fall 12 us later; the tap SEL inside xgen follows VRET
vhalf VHALF 0 {vd/2}
vbyp BYP_N 0 pwl(0 0 5.25u 0 5.2502u {vd})
vbst BOOST 0 pwl(0 0 5.25u 0 5.2502u {vd} 17.25u {vd} 17.2502u 0)
.subckt selstand VT
rsel VT SEL 1
.ends selstand
xgen VRET selstand
vret VRET 0 {tgt}
vm_gen G 0 0
ig 0 G 10n
rl VRET 0 1meg
