* UTCAP calibration: ideal RC delay and slew, 4 kohm into 20 fF, step input
*
* Chapter 4, Dynamic Characteristics and Power Consumption of the CMOS
* Inverter, section 18, worked example 1. The step rises in 1 fs, so the
* 50 % delay is ln2 RC and the 10 % to 90 % time is ln9 RC.

.option ${options}

vstep in 0 pwl(0 0 ${start} 0 ${edge} ${vdd})
rdrive in out 4k
cload out 0 20f

.control
set wr_singlescale
set wr_vecnames
echo UTCAP point 0 begin
stop after ${step_limit}
tran ${print_step} ${stop} 0 ${max_step}
wrdata ${data} v(in) v(out)
destroy all
delete all
echo UTCAP point 0 end
.endc

.end
