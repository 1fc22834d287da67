retention_no_load: the retention stand-in with the array's ammeter missing
* i(vm_arr) does not exist, so the generator's current cannot be formed and the bench's
* control must not print i_gen_na.
.param trim_code = 3
.param code_sel = {trim_code}
.param vd = 1.2
.param tgt = {(code_sel + 4) * vd / 30}
vdd VDD 0 {vd}
vcode CODE 0 {code_sel}
vret VRET 0 {tgt}
vm_gen G 0 0
ig 0 G 10n
rl VRET 0 1meg
