* UTCAP test driver: an ideal inverter step through 4 kohm, and an ideal load
*
* The behavioural source switches within about 1.5 ps of the input's 50 %
* point and drives the output through an ideal 4 kohm resistor, so the
* delay into a capacitor C is a fixed step time plus ln2 * 4 kohm * C. The
* load subcircuit is one ideal 0.437 fF capacitor, off the sweep's grid.

.subckt UTCAP_IDEAL_DRIVER VSS VDD A Y
bstep step VSS v = v(VDD, VSS) * (0.5 - 0.5 * tanh((v(A, VSS) - 0.5 * v(VDD, VSS)) * 200))
rdrive step Y 4k
.ends

.subckt UTCAP_IDEAL_LOAD VSS VDD A
cload A VSS 0.437f
.ends
