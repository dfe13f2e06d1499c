* UTCAP direct runs, delay method: ${cell} at ${corner}, options level ${level}
*
* The direct runs' own deck, apart from the characteriser's. Every input is
* driven by one copy of the reference driver from an ideal PWL source. The
* trig and targ measures give the 50 % delay from the driver input to the
* pin, each starting at its own edge (td) with rise=1 or fall=1. The
* capacitor sweep, when the session has one, is loaded last from its own
* deck by source. Step controls are the characteriser's: measured ramps in
* ${pieces} pieces, other edges in ${other_pieces}, settle corners every
* ${fine_step} s, largest step ${max_step} s.

.include "${models}"
.include "${driver_netlist}"
.include "${netlist}"

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* drivers into the inputs
${drivers}

* cell under test
xdut ${ports} ${cell}

.control
set numdgt=12
${runs}
.endc

.end
