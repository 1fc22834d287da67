settle_unsettled: the tap still outside a quarter step at the record's end
* As settle_known, but in case dn SEL stays at +14 mV (0.35 step) from 100 us to the end of
* the record: t_sel_us_dn reads 1e6 (not settled within the record), and so does t_sel_us.
* Otherwise it stands in for the sequencer, the generator and the array with sources whose answers are known:
* VDD 1.2 V, so one step is 40 mV; code 3, target 280 mV. The load edge is at 25.75 us (the
* control's tload), judged from 100 ns after it. SEL sits at code_from's level before the load
* and moves 50 ns after it to the target plus a known error:
*   case dn (dir = 1): +6 mV (0.15 step), with an excursion to +14 mV (0.35 step) from 100.0 to
*   100.2 us, so t_sel_us_dn = 100.2 - 25.75 = 74.45 and sel_over_steps_dn = 0.35;
*   case up (dir = -1): -4 mV (-0.1 step), so t_sel_us_up = 0 and sel_over_steps_up = -0.1.
* VRET sits on the target but for +12 mV (0.3 step) at 200 us in case dn and -24 mV (0.6 step)
* at 300 us in case up, both in the judging window (from 48.25 us): rail_err_steps 0.3 and 0.6.
* The worst of both: t_sel_us 74.45, sel_over_steps 0.35, rail_err_steps 0.6.
.param dir = 1
.param vd = 1.2
.param tgt = {7 * vd / 30}
.param dn = {(1 + dir) / 2}
.param up = {(1 - dir) / 2}
vdd VDD 0 {vd}
vcode CODE 0 3
.subckt selstand
vsel SEL 0 pwl(0 {tgt + dir * 0.04} 25.8u {tgt + dir * 0.04} 25.801u {tgt + dn * 0.006 - up * 0.004}
+ 99.999u {tgt + dn * 0.006 - up * 0.004} 100u {tgt + dn * 0.014 - up * 0.004}
+ 400u {tgt + dn * 0.014 - up * 0.004})
.ends selstand
xgen selstand
vret VRET 0 pwl(0 {tgt} 199.9u {tgt} 200u {tgt + dn * 0.012} 200.1u {tgt} 299.9u {tgt}
+ 300u {tgt - up * 0.024} 300.1u {tgt} 400u {tgt})
