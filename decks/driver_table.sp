* UTCAP driver tables: ${driver} at ${corner}, options level ${level}
*
* Copies of the reference driver, fed from one ideal PWL source, each
* drive one ideal capacitor of the load axis. Each run sets the source to
* a falling and then a rising ramp of one input slew, so every load sees a
* rising and then a falling output edge.

.include "${models}"
.include "${driver_netlist}"

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* driver copies and their loads
v_in in 0 pwl(0 ${vdd} 1 ${vdd})
${loads}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc

.end
