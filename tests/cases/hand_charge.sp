* Hand check of the direct runs: INVx1_ASAP7_75t_R pin A by a plain deck
*
* Written apart from utcap's deck templates: one straight ramp up and one
* down through a 0 V ammeter, and the charge into the pin integrated by
* meas between the pin's own lower and upper slew thresholds. The test
* fills in the paths and numbers (a doubled dollar sign stands for one) and divides each
* charge by the swing.

.include "${models}"
.include "${netlist}"

.temp ${temperature}

vdd vdd 0 ${vdd}
vss vss 0 0
va src 0 pwl(0 0 ${rise_at} 0 ${rise_end} ${vdd} ${fall_at} ${vdd} ${fall_end} 0)
vam src a 0
x1 ${ports} INVx1_ASAP7_75t_R

.control
tran ${step} ${stop} 0 ${step}
meas tran rise_open when v(a)=${lower} rise=1
meas tran rise_close when v(a)=${upper} rise=1
meas tran fall_open when v(a)=${upper} fall=1
meas tran fall_close when v(a)=${lower} fall=1
meas tran q_rise integ i(vam) from=$$&rise_open to=$$&rise_close
meas tran q_fall integ i(vam) from=$$&fall_open to=$$&fall_close
print q_rise q_fall
.endc

.end
