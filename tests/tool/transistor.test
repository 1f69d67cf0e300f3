source [file join [file dirname [info script]] common.tcl]

set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]

# the verdict and each figure's worst disagreement, so that a miss shows its figures
proc proof_at {netlist corner name} {
    set result [::dewmoc::proof::compare $netlist [::dewmoc::spec::corner $::spec $corner] [scratch $name]]
    set figures {}
    foreach figure {p1 p2 zero ugf pm} {
        lappend figures $figure [format %.4g [dict get $result $figure disagreement]]
    }
    list [dict get $result pass] $figures
}

# an op printout for every device of a netlist, with cgg the sum of its parts
proc op_log {design} {
    set lines [list "v(out) = 1.199402953094e+00"]
    set values {ids 1e-05 gm 1e-04 gds 1e-07 cgg 3e-14 cgs 2e-14 cgd 5e-15 cgb 5e-15 cgsol 1e-15 cgdol 1e-15
        lp_cgbov 1e-16 cjd 1e-15 cdg 4e-15}
    foreach name [::dewmoc::proof::mos_instances $design] {
        dict for {quantity value} $values {
            lappend lines "[::dewmoc::proof::device_path $design $name]\[$quantity\] = $value"
        }
    }
    join $lines \n
}

set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp.spice]]

test transistor_signed_off_tt {the signed-off netlist at tt: tool and op-fed model within 15 percent of .pz and the loop bench, 3 degrees of margin} -body {
    proof_at [file join $::root netlist miller_opamp.spice] tt transistor_signed_off_tt
} -match glob -result {1 *}

# at ss_2v7_125 ngspice's .pz returns the zero of Rz and Cc only at one of its search's start points, so the
# proof takes the zero from its fit of .ac
test transistor_signed_off_ss_2v7_125 {the signed-off netlist at ss_2v7_125 within the same tolerances} -body {
    proof_at [file join $::root netlist miller_opamp.spice] ss_2v7_125 transistor_signed_off_ss_2v7_125
} -match glob -result {1 *}

test transistor_hand_tt {the earlier hand-sized netlist at tt, whose mirror is long and narrow, within the same tolerances} -body {
    proof_at [file join $::root tests cases hand_design.spice] tt transistor_hand_tt
} -match glob -result {1 *}

test pick_unequal_poles_both_orders {poles and zeros given in either order give the same p1, p2 and zero} -body {
    set poles {{-2e9 0.0} {-1e3 0.0} {-5e7 0.0}}
    set zeros {{-1.2e8 0.0} {4e9 0.0}}
    set forward [::dewmoc::proof::pick $poles $zeros]
    set backward [::dewmoc::proof::pick [lreverse $poles] [lreverse $zeros]]
    list [expr {$forward eq $backward}] [dict get $forward p1] [dict get $forward p2] [dict get $forward zero]
} -result {1 {-1e3 0.0} {-5e7 0.0} {-1.2e8 0.0}}

test pick_doublet_dropped {a zero 1.9 percent from a pole cancels it, so p2 and the zero come from the roots beyond} -body {
    set picked [::dewmoc::proof::pick {{-1e3 0.0} {-1e7 0.0} {-6e7 0.0}} {{-1.019e7 0.0} {-1.2e8 0.0}}]
    list [dict get $picked p2] [dict get $picked zero] [llength [dict get $picked doublets]]
} -result {{-6e7 0.0} {-1.2e8 0.0} 1}

test pick_doublet_just_past {a zero 2.1 percent from a pole is no doublet and both stay} -body {
    set picked [::dewmoc::proof::pick {{-1e3 0.0} {-1e7 0.0} {-6e7 0.0}} {{-1.021e7 0.0} {-1.2e8 0.0}}]
    list [dict get $picked p2] [dict get $picked zero] [llength [dict get $picked doublets]]
} -result {{-1e7 0.0} {-1.021e7 0.0} 0}

test pick_nearer_pole_takes_the_zero {a zero between two poles cancels the nearer one, in either order} -body {
    set poles {{-1e3 0.0} {-1e7 0.0} {-1.015e7 0.0} {-6e7 0.0}}
    set zeros {{-1.01e7 0.0}}
    set forward [::dewmoc::proof::pick $poles $zeros]
    set backward [::dewmoc::proof::pick [lreverse $poles] $zeros]
    list [dict get $forward doublets] [expr {$forward eq $backward}]
} -result {{{{-1.015e7 0.0} {-1.01e7 0.0}}} 1}

test pick_complex_pair {a complex pair counts once by its size, and p1 stays the least real pole} -body {
    set picked [::dewmoc::proof::pick {{-1e3 0.0} {-3e7 -4e7} {-3e7 4e7} {-1e8 0.0}} {}]
    list [dict get $picked p1] [dict get $picked p2] [dict get $picked zero]
} -result {{-1e3 0.0} {-3e7 40000000.0} {}}

test pick_no_real_pole {poles that are complex, or whose real pole a zero cancels, leave no p1 and are refused} -body {
    list [refusal {::dewmoc::proof::pick {{-3e7 4e7} {-3e7 -4e7} {-2e8 1e8} {-2e8 -1e8}} {}}] \
        [refusal {::dewmoc::proof::pick {{-1e3 0.0} {-3e7 4e7} {-3e7 -4e7}} {{-1.01e3 0.0}}}]
} -match glob -result {{*: no real pole outside the doublets} {*: no real pole outside the doublets}}

test pick_real_pole_first {a real pole that sorts first is p1} -body {
    dict get [::dewmoc::proof::pick {{-3e7 4e7} {-1e3 0.0} {-3e7 -4e7}} {}] p1
} -result {-1e3 0.0}

test pick_real_pole_after_pair {a real pole that sorts after a smaller complex pair is still p1, and the pair is p2} -body {
    set picked [::dewmoc::proof::pick {{-3e2 4e2} {-3e2 -4e2} {-1e4 0.0}} {}]
    list [dict get $picked p1] [dict get $picked p2]
} -result {{-1e4 0.0} {-3e2 400.0}}

test pick_right_half_zero_kept {a right-half-plane zero keeps its sign} -body {
    dict get [::dewmoc::proof::pick {{-1e3 0.0} {-5e7 0.0}} {{2.5e8 0.0}}] zero
} -result {2.5e8 0.0}

test pick_right_half_pole {a pole in the right half plane is refused as unstable} -body {
    refusal {::dewmoc::proof::pick {{-1e3 0.0} {5e7 0.0}} {}}
} -match glob -result {*does not lie in the left half plane*}

test pick_no_pole {an empty list of poles is refused} -body {
    refusal {::dewmoc::proof::pick {} {{-1e8 0.0}}}
} -match glob -result {*no pole}

test pick_one_pole {a single pole gives no p2 and is refused} -body {
    refusal {::dewmoc::proof::pick {{-1e3 0.0}} {}}
} -match glob -result {*no second pole*}

test pick_garbled_root {a root that is not two numbers is refused} -body {
    refusal {::dewmoc::proof::pick {{-1e3 0.0} {-5e7 x}} {}}
} -match glob -result {*is not a complex number*}

test parse_pole_zero_lines {pole and zero lines in rad/s, other lines left alone} -body {
    ::dewmoc::proof::parse_pole_zero "v(out) = 1.2\npole(1) = -5.37978038781e+02,0.000000000000e+00\nzero(1) = 9.02130361891e+08,0.000000000000e+00\n" test
} -result {poles {{-537.978038781 0.0}} zeros {{902130361.891 0.0}}}

test parse_pole_zero_garbled {a pole line without its imaginary part is refused} -body {
    refusal {::dewmoc::proof::parse_pole_zero "pole(1) = -5.37978038781e+02,\n" test}
} -match glob -result {*is not a root}

test parse_pole_zero_no_pole {a log with zeros and no pole is refused} -body {
    refusal {::dewmoc::proof::parse_pole_zero "zero(1) = -1.16e+08,0.0\n" test}
} -match glob -result {*gave no pole}

test parse_pole_zero_aborted {an aborted .pz is refused even when it printed roots before} -body {
    refusal {::dewmoc::proof::parse_pole_zero "pole(1) = -5.4e+02,0.0\npz simulation(s) aborted\n" test}
} -match glob -result {*aborted}

test confirmed_both_runs {a root counts only when the other run returns it within 1e-8 of its size} -body {
    ::dewmoc::proof::confirmed {{-5.37978038781e2 0.0} {-1.16501551447e8 0.0} {-2.6472126e7 0.0}} \
        {{-1.16501551446e8 0.0} {-5.379780387e2 0.0} {-2.599e7 0.0}}
} -result {{-5.37978038781e2 0.0} {-1.16501551447e8 0.0}}

test confirmed_just_past {a root that moves 1.1e-8 of its size between the runs is dropped, 0.9e-8 is kept} -body {
    list [::dewmoc::proof::confirmed {{-2e8 0.0}} {{-200000002.2 0.0}}] \
        [::dewmoc::proof::confirmed {{-2e8 0.0}} {{-200000001.8 0.0}}]
} -result {{} {{-2e8 0.0}}}

test confirmed_search_points {roots on the start points of the search are dropped though both runs return them} -body {
    ::dewmoc::proof::confirmed {{9.999999999993 0.0} {-4.3e7 1e8} {-1.2e9 -1e8} {-6.1e7 0.0}} \
        {{9.999999999993 0.0} {-4.3e7 1e8} {-1.2e9 -1e8} {-6.1e7 0.0}}
} -result {{-6.1e7 0.0}}

test judge_just_past_limits {15.1 percent and 3.01 degrees miss, 14.9 percent and 2.99 degrees pass} -body {
    lmap {figure value reference} {p2 {-1.151e8 0.0} {-1e8 0.0} p2 {-1.149e8 0.0} {-1e8 0.0}
                                   ugf 4.604 4.0 ugf 4.596 4.0 pm 63.01 60.0 pm 62.99 60.0} {
        dict get [::dewmoc::proof::judge $figure $value $reference $reference] pass
    }
} -result {0 1 0 1 0 1}

test judge_worse_of_two {the op-fed model missing fails the figure though the tool meets it} -body {
    dict get [::dewmoc::proof::judge pm 60.5 64.0 60.0] pass
} -result 0

test judge_missing_zero {a zero that one side lacks fails} -body {
    dict get [::dewmoc::proof::judge zero {} {-1e8 0.0} {-1e8 0.0}] pass
} -result 0

test operating_point_log_reads {a complete op printout gives every device} -body {
    set point [::dewmoc::proof::parse_operating_point [op_log $design] $design test]
    list [dict get $point out] [llength [dict keys [dict get $point devices]]]
} -result {1.199402953094e+00 14}

test operating_point_missing_value {an op printout without the driver's gm is refused} -body {
    set log [regsub -line {^@n\.xdut\.xmn5\.nsg13_hv_nmos\[gm\] = .*\n} [op_log $design] {}]
    refusal {::dewmoc::proof::parse_operating_point $log $design test}
} -match glob -result {*printed no @n.xdut.xmn5.nsg13_hv_nmos\[gm\]}

test operating_point_not_a_number {an op value of nan is refused} -body {
    set log [regsub -line {^(@n\.xdut\.xmp4\.nsg13_hv_pmos\[cgs\] = ).*$} [op_log $design] {\1nan}]
    refusal {::dewmoc::proof::parse_operating_point $log $design test}
} -match glob -result {*is 'nan', not a number}

# the zero by a fit of .ac

# points {w re im} of gain (1 - s/z)... / ((1 - s/p)...) at 50 a decade from first to last rad/s, with the gain of
# every other point raised by ripple and of the rest lowered by it
proc rational_points {gain zeros poles first last {ripple 0.0}} {
    set points {}
    set count [expr {int(round(50 * log10($last / $first)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set w [expr {$first * pow(10.0, $k / 50.0)}]
        set value [list [expr {$gain * (1 + ($k % 2 ? -$ripple : $ripple))}] 0.0]
        foreach zero $zeros {
            set value [::dewmoc::twonode::cmul $value [list 1.0 [expr {-$w / $zero}]]]
        }
        foreach pole $poles {
            set value [::dewmoc::twonode::cdiv $value [list 1.0 [expr {-$w / $pole}]]]
        }
        lappend points [list $w {*}$value]
    }
    return $points
}

test fit_known_zero {the fit returns the zero of a known transfer with a pole 20 percent below it and one beyond the band} -body {
    set fit [::dewmoc::proof::fitted_zero [rational_points 1e4 {-5e7} {-700 -4e7 -3e9} 2.7e6 2.7e8] 2.7e6 2.7e8 test]
    list [expr {[relative [lindex [dict get $fit zero] 0] -5e7] < 1e-9}] [lindex [dict get $fit zero] 1] [dict get $fit order]
} -result {1 0.0 2}

test fit_right_half_zero {a right-half-plane zero keeps its sign} -body {
    set fit [::dewmoc::proof::fitted_zero [rational_points 1e4 {8e7} {-700 -4e7} 2.7e6 2.7e8] 2.7e6 2.7e8 test]
    expr {[relative [lindex [dict get $fit zero] 0] 8e7] < 1e-9}
} -result 1

# the ripple alternates from point to point, which no fit of low order follows, so it sets the least misfit
test fit_misfit_just_past {a ripple that leaves a misfit of 0.99e-6 is fitted, one that leaves 1.01e-6 at every order is refused} -body {
    set fit [::dewmoc::proof::fitted_zero [rational_points 1e4 {-5e7} {-700 -4e7 -3e9} 2.7e6 2.7e8 0.9e-6] 2.7e6 2.7e8 test]
    list [expr {[dict get $fit misfit] > 0.98e-6 && [dict get $fit misfit] <= 1e-6}] \
        [expr {[relative [lindex [dict get $fit zero] 0] -5e7] < 1e-6}] \
        [refusal {::dewmoc::proof::fitted_zero [rational_points 1e4 {-5e7} {-700 -4e7 -3e9} 2.7e6 2.7e8 0.92e-6] 2.7e6 2.7e8 test}]
} -result {1 1 {test: no fit up to order 10 comes within 1e-6 of the points between 2.7e+06 and 2.7e+08 rad/s; the closest misses by 1.01e-06}}

test fit_too_few_points {a band with fewer points than a fit of the highest order needs is refused} -body {
    set points [rational_points 1e4 {-5e7} {-700 -4e7} 2.7e6 2.7e8]
    refusal {::dewmoc::proof::fitted_zero $points 4e7 6e7 test}
} -result {test: 9 points between 4e7 and 6e7 rad/s, too few for a fit of order 10}

test fit_zero_gain {a point of zero gain in the band is refused} -body {
    set points [rational_points 1e4 {-5e7} {-700 -4e7} 2.7e6 2.7e8]
    lset points 40 1 0.0
    lset points 40 2 0.0
    refusal {::dewmoc::proof::fitted_zero $points 2.7e6 2.7e8 test}
} -match glob -result {test: the gain is 0 at *}

test band_zero_least_both_orders {the least zero in the band, in either order, with zeros below and above the band passed over} -body {
    set poles {{-700.0 0.0} {-4e7 0.0}}
    set zeros {{-1e6 0.0} {-9e7 0.0} {-5e7 0.0} {4e8 0.0}}
    list [::dewmoc::proof::band_zero $poles $zeros 2.7e6 2.7e8] [::dewmoc::proof::band_zero [lreverse $poles] [lreverse $zeros] 2.7e6 2.7e8]
} -result {{-5e7 0.0} {-5e7 0.0}}

test band_zero_doublet {a zero 1.9 percent from a pole cancels and the next zero is taken; 2.1 percent is no doublet} -body {
    set poles {{-700.0 0.0} {-8e6 0.0} {-4e7 0.0}}
    list [::dewmoc::proof::band_zero $poles {{-8.152e6 0.0} {-5e7 0.0}} 2.7e6 2.7e8] \
        [::dewmoc::proof::band_zero $poles {{-8.168e6 0.0} {-5e7 0.0}} 2.7e6 2.7e8]
} -result {{-5e7 0.0} {-8.168e6 0.0}}

test band_zero_edges {a zero 1 percent inside an edge of the band is taken, 1 percent outside is not} -body {
    set poles {{-700.0 0.0}}
    lmap zero {-2.673e8 -2.727e8 -2.727e6 -2.673e6} {
        ::dewmoc::proof::band_zero $poles [list [list $zero 0.0]] 2.7e6 2.7e8
    }
} -result {{-2.673e8 0.0} {} {-2.727e6 0.0} {}}

test band_zero_complex {a complex pair of zeros gives its upper root} -body {
    ::dewmoc::proof::band_zero {{-700.0 0.0}} {{-3e7 -4e7} {-3e7 4e7}} 2.7e6 2.7e8
} -result {-3e7 40000000.0}

test roots_spread {roots six decades apart and a complex pair, from the polynomial's coefficients} -body {
    set polynomial 1.0
    foreach factor {{1.0 1.0} {1e4 1.0} {5.0 2.0 1.0} {-3e-3 1.0}} {
        set polynomial [::dewmoc::twonode::pmul $polynomial $factor]
    }
    set found [lsort -command ::dewmoc::proof::by_size [::dewmoc::proof::roots $polynomial]]
    set worst 0.0
    foreach found_root $found expected {{0.003 0.0} {-1.0 0.0} {-1.0 -2.0} {-1.0 2.0} {-1e4 0.0}} {
        set worst [expr {max($worst, [::dewmoc::proof::distance $found_root $expected] / [::dewmoc::twonode::cabs $expected])}]
    }
    expr {$worst < 1e-12}
} -result 1

test parse_sweep_reads {frequency, real and imaginary part a line, the frequency taken to rad/s} -body {
    lmap point [::dewmoc::proof::parse_sweep " 1.0e+03  2.0e+00 -1.0e+00 \n 1.0e+04  1.0e+00 -5.0e-01 \n" 1e3 1e4 test] {
        lmap value $point {format %.6g $value}
    }
} -result {{6283.19 2 -1} {62831.9 1 -0.5}}

test parse_sweep_garbled {a line without its imaginary part is refused} -body {
    refusal {::dewmoc::proof::parse_sweep "1e3 2 -1\n1e4 1\n" 1e3 1e4 test}
} -result {test: '1e4 1' is not a frequency and a complex value}

test parse_sweep_not_a_number {a value of nan is refused} -body {
    refusal {::dewmoc::proof::parse_sweep "1e3 2 -1\n1e4 nan 0\n" 1e3 1e4 test}
} -result {test: '1e4 nan 0' is not a frequency and a complex value}

test parse_sweep_cut_short {a sweep that stops before its last frequency is refused} -body {
    refusal {::dewmoc::proof::parse_sweep "1e3 2 -1\n1e4 1 -0.5\n" 1e3 1e5 test}
} -result {test: the sweep runs from 1e3 to 1e4 Hz, not from 1e3 to 1e5}

test parse_sweep_not_rising {a frequency that repeats is refused} -body {
    refusal {::dewmoc::proof::parse_sweep "1e3 2 -1\n1e3 1 -0.5\n" 1e3 1e4 test}
} -result {test: the frequency 1e3 Hz does not rise}

test parse_sweep_empty {an empty file is refused} -body {
    refusal {::dewmoc::proof::parse_sweep "\n" 1e3 1e4 test}
} -result {test: 0 points, not a sweep}

test read_sweep_missing {a sweep that ngspice did not write is refused} -body {
    refusal {::dewmoc::proof::read_sweep [file join [scratch read_sweep_missing] transfer.txt] 1e3 1e4 test}
} -match glob -result {test: ngspice wrote no */transfer.txt}

test crossing_reads {the gain falls through 1 between two points, read on log scales, and the first fall counts} -body {
    format %.6g [::dewmoc::proof::crossing {{1e6 2.0 0.0} {4e6 0.0 -0.5} {1.6e7 0.0 -2.0} {6.4e7 0.0 -0.5}} test]
} -result 2e+06

test crossing_none {a gain that stays above 1 is refused} -body {
    refusal {::dewmoc::proof::crossing {{1e6 2.0 0.0} {4e6 0.0 -1.5}} test}
} -result {test: the gain does not fall through 1}

test transistor_fit_against_pz_tt {on the hand design at tt, where .pz returns the zero of Rz and Cc, the fit's zero lies within 1e-4 of it with its sign} -body {
    set netlist [file join $::root tests cases hand_design.spice]
    set corner [::dewmoc::spec::corner $::spec tt]
    set dir [scratch transistor_fit_against_pz_tt]
    set out [dict get [::dewmoc::proof::operating_point $netlist $corner [file join $dir op]] out]
    set roots [::dewmoc::proof::pole_zero $netlist $corner $out [file join $dir pz]]
    set pz [dict get [::dewmoc::proof::pick [dict get $roots poles] [dict get $roots zeros]] zero]
    set fit [dict get [::dewmoc::proof::fit_zero $netlist $corner $out [file join $dir ac]] zero]
    list [expr {[::dewmoc::proof::disagreement zero $fit $pz] < 1e-4}] [expr {[lindex $fit 0] < 0}] [expr {[lindex $pz 0] < 0}] \
        [format "fit %.6g, .pz %.6g rad/s" [lindex $fit 0] [lindex $pz 0]]
} -match glob -result {1 1 1 *}

# signoff sim's printout

test sim_figures_read {figures of the named benches by corner, other lines and mismatch lines passed over} -body {
    ::dewmoc::proof::sim_figures "row dc_gain, met: 81.2 dB\nloop tt: gain_db=95.318, ugf_mhz=4.5448\nop tt: idd_ua=126.78\nloop tt mismatch: 3 samples\npsrr tt: psrr_10k_db=90.9" {op loop} test
} -result {tt {loop.gain_db 95.318 loop.ugf_mhz 4.5448 op.idd_ua 126.78}}

test sim_figures_garbled {a figure that is not a number is refused} -body {
    refusal {::dewmoc::proof::sim_figures "loop tt: gain_db=95.318, ugf_mhz=nan" {loop} test}
} -match glob -result {test: unread figure 'ugf_mhz=nan' in the line: loop tt: gain_db=95.318, ugf_mhz=nan}

test sim_figures_unread_line {a line of a named bench that is not figures is refused} -body {
    refusal {::dewmoc::proof::sim_figures "loop tt failed" {loop} test}
} -result {test: unread line of signoff sim: loop tt failed}

cleanupTests
