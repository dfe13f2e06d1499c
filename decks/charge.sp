* UTCAP charge method: ${cell} at ${corner}, options level ${level}
*
* Each input is driven by an ideal PWL source through a 0 V ammeter. The
* control block sets every source for a run with alter, runs the transient
* and writes the pin's voltage and current and the outputs with wrdata.

.include "${models}"
.include "${netlist}"

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* inputs and ammeters
${sources}

* cell under test
x1 ${ports} ${cell}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc

.end
