* UTCAP cache test load: 1 kohm into 10 fF

.subckt UTCAP_CACHE_LOAD in out
rload in out 1k
cload out 0 10f
.ends
