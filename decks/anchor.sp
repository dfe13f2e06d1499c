* UTCAP anchor: ${cell} at ${corner}, options level ${level}
*
* Independent copies of the cell share one transient. A charge copy takes
* each input from an ideal PWL source through a 0 V ammeter, and a driven
* copy takes each input through its own reference driver. The capacitor
* ladder holds driver copies fed from one source, each into one ideal
* capacitor. The first measured edge of every copy and the ladder's first
* edge start at the same time, so the fine steps around them are shared.

${includes}

.temp ${temperature}
.option ${options}

* supplies
vdd vdd 0 ${vdd}
vss vss 0 0

* charge copies
${charge}

* driven copies
${driven}

* capacitor ladder
${ladder}

* The copies' storage nodes leave gmin and source stepping without an
* operating point (thousands of iterations before they give up), so the
* operating point is found by a transient of 2 ns from the start values
* alone. Every copy loads its state by its own sequence afterwards.
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 10p 2n 0
echo UTCAP point 0 begin
stop after ${step_limit}
tran 1e-12 ${stop} 0 ${max_step}
wrdata ${data} ${columns}
destroy all
echo UTCAP point 0 end
.endc

.end
