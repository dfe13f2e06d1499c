* UTCAP cache test: a step into 1 kohm and 10 fF, one run
*
* The kit model card and the load netlist are included so that the cache key
* must follow both files. No device of the card is placed.

.include "${models}"
.include "${netlist}"

.option ${options}

vstep in 0 pwl(0 0 10p 0 11p 0.7)
xload in out UTCAP_CACHE_LOAD

.control
set wr_singlescale
set wr_vecnames
echo UTCAP point 0 begin
stop after 20000
tran 1e-13 ${stop} 0 1e-12
wrdata ${data} v(in) v(out)
destroy all
delete all
echo UTCAP point 0 end
.endc

.end
