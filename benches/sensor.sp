* ============================================================================
* sensor.sp: behavioural charge sensor on the front end's input
* ============================================================================

* kelvin must be the circuit's temperature, because the shot noise is the
* thermal noise of Rshot, 2kT/(q I) for I = 1 nA + 150 pA, which is 2q I.
.subckt sensor vin hold state params: kelvin=300.15

* bias current and the 300 pA step, out of VIN
Ibias  vin 0 DC 1n
Gstep  vin 0 state 0 300p

* 133 kOhm differential resistance, noiseless
Gsense vin hold vin hold {1/133k}

* shot noise, no DC
Rshot  shot 0 {2 * 1.380649e-23 * kelvin / (1.602176634e-19 * 1.15e-9)}
Vshot  shot 0 DC 0
Fshot  vin 0 Vshot 1

* interconnect
Cwire  vin 0 2p

.ends sensor
