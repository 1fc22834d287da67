retention_known_rev: the known signals with the worst code and the worst sign swapped
* Stands in for the generator and the array with sources whose answers are known: VDD 1.2 V,
* so one step is 40 mV; VRET sits on its code's target with, per code,
*   a dip of -50 mV from 8.0 to 8.1 us, inside the entry (the entry minimum only: 1.25 steps),
*   a spike of +100 mV at 20 us (after the boost, before the judging window opens at
*   27.25 us: in vret_max only),
*   an error of +3 mV x (15 - code) at 30.5 us and -(2 mV x (15 - code)) at 1 ms (inside the
*   window),
* so rail_err_steps is 0.9 at code 3, 1.125 at code 0 (the worst of the three), 0 at code 15,
* its time 30.5 us - 17.25 us after the boost. The generator draws 10 nA from VDD and delivers
* 2 nA to VRET: i_gen_na 8, with no sign reversals.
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
vret VRET 0 pwl(0 {tgt} 7.9u {tgt} 8u {tgt - 0.05} 8.1u {tgt - 0.05} 8.2u {tgt}
+ 19.9u {tgt} 20u {tgt + 0.1} 20.1u {tgt} 30.4u {tgt}
+ 30.5u {tgt + 0.003 * (15 - code_sel)} 30.6u {tgt} 0.999m {tgt} 1m {tgt - 0.002 * (15 - code_sel)}
+ 1.001m {tgt} 2.02m {tgt})
vm_gen G 0 0
ig 0 G 10n
vm_arr A 0 0
ia 0 A 2n
rl VRET 0 1meg
