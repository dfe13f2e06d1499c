* UTCAP test driver: the ideal driver with a hundredfold sharper switch
*
* The same behavioural step through 4 kohm as UTCAP_IDEAL_DRIVER in
* ideal_driver.sp, with a tanh gain of 20000 per volt in place of 200. It
* switches from 10 % to 90 % within 0.11 mV of the input (8 fs of the
* nominal ramp), so the pin's transition is that of a step through R into C.

.subckt UTCAP_SHARP_DRIVER VSS VDD A Y
bstep step VSS v = v(VDD, VSS) * (0.5 - 0.5 * tanh((v(A, VSS) - 0.5 * v(VDD, VSS)) * 20000))
rdrive step Y 4k
.ends
