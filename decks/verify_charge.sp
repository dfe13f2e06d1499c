* UTCAP direct runs, charge method: ${cell} at ${corner}, options level ${level}
*
* The direct runs' own deck, apart from the characteriser's. Each input is
* an ideal PWL source behind a 0 V ammeter, so the pin follows its source
* and the slew threshold times of every measured edge are known before the
* run. They are written into the integ measures, and the when measures of
* the same thresholds stand beside them as a cross-check. Each crossing
* measure starts at its own edge (td) with rise=1 or fall=1, because one run
* can hold two edges of the same sense. Step controls are the
* characteriser's: measured ramps in ${pieces} pieces, other edges in
* ${other_pieces}, settle corners every ${fine_step} s, largest step
* ${max_step} s.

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
xdut ${ports} ${cell}

.control
set numdgt=12
${runs}
.endc

.end
