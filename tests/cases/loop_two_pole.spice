.subckt miller_opamp INP INN OUT VDD VSS
.param gain = 31622.78 pole1 = 50 pole2 = 1.517235e6

* first pole
e1 a VSS INP INN {gain}
r1 a n1 1k
c1 n1 VSS {1/(6.283185307179586*pole1*1k)}

* second pole
e2 b VSS n1 VSS 1
r2 b n2 1k
c2 n2 VSS {1/(6.283185307179586*pole2*1k)}

e3 OUT VSS n2 VSS 1
.ends
