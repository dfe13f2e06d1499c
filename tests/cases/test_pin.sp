* UTCAP test pin: 0.3 fF on the pin and 0.2 fF behind an ideal diode
*
* The diode conducts only while the pin rises, so the charge method must give
* 0.5 fF on the rising edge and 0.3 fF on the falling edge. An emission
* coefficient of 0.01 keeps the forward drop near 5 mV, well below the 10 %
* threshold, and the diode has no junction or transit capacitance.

.subckt UTCAP_TEST_PIN VSS VDD A
cpin A VSS 0.3f
dhold A B ideal_diode
chold B VSS 0.2f
.model ideal_diode d(is=1e-14 n=0.01 cjo=0 tt=0)
.ends
