* ---- match.spice : off-chip L-match, pad and board ----

* Step-up L-match from the 50 Ohm source to the detector, tuned once at tt and
* left fixed at every corner. The shunt inductor sits at the chip side, so it
* also holds rf at 0 V for baseband. The tt target is the detector's small-signal
* input, 3.47 kOhm in parallel with 359 fF, with 0.34 pF of board and pad.
.subckt match src rf

* ---------------------------------------------------------------- series capacitor
* 0402 C0G part, ESR about 0.3 Ohm at 434 MHz.
Cseries src cser 1.059p
Rseries cser rf  0.3

* ---------------------------------------------------------------- shunt inductor
* 0402 wire-wound part with Q = 40 at 433.92 MHz, so its loss is a series
* resistance of omega L / Q.
Lshunt rf  lsh 77.4n
Rshunt lsh 0   5.276

* ---------------------------------------------------------------- board and pad
* The kit's bondpad is an empty placeholder, so the pad capacitance is added
* here as an estimate for an 80 um pad on TopMetal2 without ESD devices.
Cboard rf  0  0.3p
Xpad   rf  bondpad
Cpad   rf  0  40f

.ends match
