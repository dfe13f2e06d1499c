* UTCAP delay method: ${cell} at ${corner}, options level ${level}
*
* Every input of the cells under test is driven through a chain of the
* reference driver from an ideal PWL source. The control block sets the
* sources for a run with alter, runs the transient and writes the nodes
* with wrdata. The capacitor sweep, when the session has one, is loaded
* last from its own deck by source, so its driver copies do not slow the
* driven runs.

${includes}

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* driver chains into the inputs
${chains}

* cells under test
${cells}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc

.end
