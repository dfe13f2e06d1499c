* UTCAP calibration: energy drawn to charge 10 fF to 1.2 V through a resistor
*
* Chapter 4, Dynamic Characteristics and Power Consumption of the CMOS
* Inverter, sections 12 and 23.2. The supply gives C V squared, whatever the
* resistor; 1 kohm sets a 10 ps time constant.

.option ${options}

vsupply supply 0 pwl(0 0 ${start} 0 ${edge} 1.2)
vammeter supply drive 0
rcharge drive out 1k
cload out 0 10f

.control
set wr_singlescale
set wr_vecnames
echo UTCAP point 0 begin
stop after ${step_limit}
tran ${print_step} ${stop} 0 ${max_step}
wrdata ${data} v(supply) i(vammeter) v(out)
destroy all
delete all
echo UTCAP point 0 end
.endc

.end
