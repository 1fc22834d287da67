retention_known: known signals for the retention bench's measurement
* Stands in for the generator and the array with sources whose answers are known: VDD 1.2 V,
* so one step is 40 mV; VRET sits on its code's target with, per code,
*   a spike of +100 mV at 15 us (before the judging window opens at 23.2 us: in vret_max only),
*   an error of +2 mV x code at 30.5 us and -(3 mV x code) at 1 ms (inside the window),
* so rail_err_steps is 0.225 at code 3, 0 at code 0, 1.125 at code 15 (the worst of the three),
* its time 1 ms - 13.2 us after the boost. The generator draws 10 nA from VDD and delivers
* 2 nA to VRET: i_gen_na 8, with no sign reversals.
.param trim_code = 3
.param code_sel = {trim_code}
.param vd = 1.2
.param tgt = {(code_sel + 4) * vd / 30}
vdd VDD 0 {vd}
vcode CODE 0 {code_sel}
vret VRET 0 pwl(0 {tgt} 14.9u {tgt} 15u {tgt + 0.1} 15.1u {tgt} 30.4u {tgt}
+ 30.5u {tgt + 0.002 * code_sel} 30.6u {tgt} 0.999m {tgt} 1m {tgt - 0.003 * code_sel}
+ 1.001m {tgt} 2.015m {tgt})
vm_gen G 0 0
ig 0 G 10n
vm_arr A 0 0
ia 0 A 2n
rl VRET 0 1meg
