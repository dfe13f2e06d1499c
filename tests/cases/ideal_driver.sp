* UTCAP test driver: an ideal inverter step through 4 kohm, and an ideal load
*
* The behavioural source switches from 10 % to 90 % within 0.8 ps of the
* nominal input ramp, around the input's 50 % point, and drives the output
* through an ideal 4 kohm resistor, so the delay into a capacitor C is close
* to ln2 * 4 kohm * C (1.241 ps against 1.212 ps at 0.437 fF, by the exact
* response in tests/test_delay_runs.py). The load subcircuit is one ideal
* 0.437 fF capacitor, off the sweep's grid.

.subckt UTCAP_IDEAL_DRIVER VSS VDD A Y
bstep step VSS v = v(VDD, VSS) * (0.5 - 0.5 * tanh((v(A, VSS) - 0.5 * v(VDD, VSS)) * 200))
rdrive step Y 4k
.ends

.subckt UTCAP_IDEAL_LOAD VSS VDD A
cload A VSS 0.437f
.ends
