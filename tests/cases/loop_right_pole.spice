.subckt miller_opamp INP INN OUT VDD VSS
.param gain = 31622.78 pole1 = 50 pole2 = 7.634309e5

* first pole in the right half plane: a negative resistor across the capacitor, and a sign flip after it
g1 VSS n1 INP INN {gain/1k}
r1 n1 VSS -1k
c1 n1 VSS {1/(6.283185307179586*pole1*1k)}

* second and third poles, together
e2 b VSS n1 VSS -1
r2 b n2 1k
c2 n2 VSS {1/(6.283185307179586*pole2*1k)}
e3 c VSS n2 VSS 1
r3 c n3 1k
c3 n3 VSS {1/(6.283185307179586*pole2*1k)}

e4 OUT VSS n3 VSS 1
.ends
