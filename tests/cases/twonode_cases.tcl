# two-node model cases of the tool's tests; gm2 of a case with a ratio is set in the test so that
# its exact poles lie that far apart

# a loop like the amplifier's at tt, poles about 5e4 apart
set twonode_case(well_separated) {gm1 70e-6 gm2 0.8e-3 go1 0.5e-6 go2 6e-6 c1 60e-15 cl 10e-12 cc 2.5e-12 rz 0}

# the same with the nulling resistor, which adds the third pole and moves the zero to the left
set twonode_case(with_rz) {gm1 70e-6 gm2 0.8e-3 go1 0.5e-6 go2 6e-6 c1 60e-15 cl 10e-12 cc 2.5e-12 rz 5e3}

# a loop with far too little Cc, whose poles close in; gm2 comes from the ratio
set twonode_base(close) {gm1 70e-6 gm2 1e-3 go1 20e-6 go2 100e-6 c1 1e-12 cl 10e-12 cc 0.02e-12 rz 0}
set twonode_ratio(near_complex) 3.0
set twonode_ratio(just_under_bound) 9.99
set twonode_ratio(just_over_bound) 10.01

# complex poles: a large Rz brings the third pole down onto p2
set twonode_case(complex) {gm1 70e-6 gm2 0.8e-3 go1 0.5e-6 go2 6e-6 c1 1e-12 cl 10e-12 cc 2.5e-12 rz 50e3}

# node 1 of the nulling_resistor_refused case made lighter until, with the zero at 1.5e8 rad/s, the third pole
# lands on it to the last bit
set twonode_case(third_pole_at_zero) {gm1 1e-4 gm2 0.29e-3 go1 0.24e-6 go2 45e-6 c1 1.93493333333334e-12 cl 11.5e-12 cc 0.046e-12 rz 0}
