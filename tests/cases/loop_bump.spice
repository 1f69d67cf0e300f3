.subckt miller_opamp INP INN OUT VDD VSS
.param gain = 31622.78 pole1 = 50 pole2 = 2.371458e6 bump = 0.977

* first pole
e1 a VSS INP INN {gain}
r1 a n1 1k
c1 n1 VSS {1/(6.283185307179586*pole1*1k)}

* second pole
e2 b VSS n1 VSS 1
r2 b n2 1k
c2 n2 VSS {1/(6.283185307179586*pole2*1k)}

* parallel path peaking at bump near 100 MHz, q of 1
g3 VSS m INP INN {bump/1k}
r3 m VSS 1k
l3 m VSS 1.591549u
c3 m VSS 1.591549p

* output is the sum of the two paths
e4 s VSS n2 VSS 1
e5 OUT s m VSS 1
.ends
