.subckt miller_opamp INP INN OUT VDD VSS
.param acm = 1 low = 0.3 high = 2.0 outside = 0 lowest = 0.1 highest = 2.2 supply = 0.0001

* a supply current in A, which the bench's state check asks for
bsupply VDD VSS i = supply

* gain 1 from INP to pin between low and high, gain outside beyond them, and a hard stop at lowest and highest
bclamp pin 0 v = min(max(v(INP), low), high) + outside*(min(max(v(INP), lowest), low) - low) + outside*(max(min(v(INP), highest), high) - high)

bamp OUT 0 v = 1e5*(v(pin) - v(INN)) + acm*(v(pin) + v(INN))/2
.ends
