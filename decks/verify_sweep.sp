* UTCAP direct runs, capacitor sweep of ${driver} at ${corner}, options level ${level}
*
* Copies of the reference driver, fed from one ideal PWL source, each drive
* one ideal capacitor. The source falls and then rises, so every load sees a
* rising and then a falling edge.

.include "${models}"
.include "${driver_netlist}"

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* driver copies and their loads
v_sweep sweep 0 pwl(${stimulus})
${loads}

.end
