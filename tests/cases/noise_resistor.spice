.subckt miller_opamp INP INN OUT VDD VSS
.param resistance = 10k gain = 1e6

* the only noise source: B and E sources are noiseless in ngspice
rseries INP pin {resistance}
eamp OUT 0 pin INN {gain}
.ends
