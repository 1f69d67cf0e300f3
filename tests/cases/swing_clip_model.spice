.subckt miller_opamp INP INN OUT VDD VSS
.param lo = 0.25 hi = 3.05 knee = 0.25 knee_gain = 1e5

* 1e5 with OUT at 1.2 V for INP = INN, knee_gain below OUT = knee, then clipped at lo and hi
bamp OUT VSS v = min(max(max(1.2 + 1e5*v(INP, INN), {knee} + {knee_gain}*(v(INP, INN) - ({knee} - 1.2)/1e5)), {lo}), {hi})
.ends
