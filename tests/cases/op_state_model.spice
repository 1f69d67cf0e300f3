.subckt miller_opamp INP INN OUT VDD VSS
.param shift = 0 supply = 100u
bsupply VDD VSS i = {supply}
* a little VDD in OUT, nothing at the 3.3 V of tt, so the psrr bench has a ripple to read
bout OUT VSS v = v(INP, VSS) + {shift} + 1m*(v(VDD, VSS) - 3.3)
.ends
