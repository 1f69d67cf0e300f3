.subckt miller_opamp INP INN OUT VDD VSS

* dividers against ground, so that each supply reaches OUT through its own ratio only
rtop_vdd VDD tap_vdd 999k
rbottom_vdd tap_vdd 0 1k
rtop_vss VSS tap_vss 99k
rbottom_vss tap_vss 0 1k

* OUT follows INP, plus VDD/1000 and VSS/100
efollow follow 0 INP 0 1
evdd with_vdd follow tap_vdd 0 1
evss OUT with_vdd tap_vss 0 1
.ends
