.subckt miller_opamp INP INN OUT VDD VSS
rload VDD VSS 33k
efollow OUT VSS INP VSS 1
.ends
