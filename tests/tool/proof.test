source [file join [file dirname [info script]] common.tcl]

# the two-node circuit with controlled sources; node 1 and OUT each invert, so OUT follows IN at dc
proc twonode_circuit {params} {
    dict with params {}
    set lines [list "vin in 0 dc 0 ac 1" \
        [format "g1 n1 0 in 0 %.15g" $gm1] [format "r1 n1 0 %.15g" [expr {1.0 / $go1}]] [format "c1 n1 0 %.15g" $c1] \
        [format "g2 out 0 n1 0 %.15g" $gm2] [format "r2 out 0 %.15g" [expr {1.0 / $go2}]] [format "cl out 0 %.15g" $cl]]
    if {$rz > 0} {
        lappend lines [format "cc n1 cz %.15g" $cc] [format "rz cz out %.15g" $rz]
    } else {
        lappend lines [format "cc n1 out %.15g" $cc]
    }
    join $lines \n
}

# poles and zeros from ngspice .pz, in rad/s
proc ngspice_pz {dir params} {
    set deck "two-node model, poles and zeros\n[twonode_circuit $params]\n.control\nset numdgt = 12\npz in 0 out 0 vol pz\nprint all\n.endc\n.end\n"
    set log [ngspice $dir pz $deck]
    set result [dict create poles {} zeros {}]
    foreach {all kind re im} [regexp -all -inline -line {^(pole|zero)\(\d+\) = (\S+),(\S+)$} $log] {
        dict lappend result ${kind}s [list $re $im]
    }
    if {[llength [dict get $result poles]] == 0} {
        error "ngspice .pz gave no pole in $dir"
    }
    return $result
}

# crossover and margin from ngspice .ac, the phase unwrapped from 1 Hz; a separate run, since .ac after .pz in one
# session has stopped ngspice with an internal error
proc ngspice_ac {dir params} {
    set deck "two-node model, loop gain\n[twonode_circuit $params]\n.control\nset numdgt = 12\nac dec 400 1 1e11\n"
    append deck "let gain = db(v(out))\nlet phase = cph(v(out))*180/pi\nmeas ac ugf when gain=0 fall=1\n"
    append deck "meas ac phase_at find phase at=ugf\nlet pm = 180 + phase_at\nlet gain_10 = gain\[400\]\nprint ugf pm gain_10\n.endc\n.end\n"
    set log [ngspice $dir ac $deck]
    dict create ugf_hz [logged $log ugf] pm_deg [logged $log pm] gain_db [logged $log gain_10]
}

# each root of the tool matched with the nearest of ngspice's; the worst relative distance
proc worst_match {tool simulated} {
    if {[llength $tool] != [llength $simulated]} {
        return "count [llength $tool] against [llength $simulated]"
    }
    set worst 0.0
    foreach root $tool {
        set best inf
        foreach other $simulated {
            set distance [expr {[::dewmoc::twonode::cabs [::dewmoc::twonode::csub $root $other]] / [::dewmoc::twonode::cabs $other]}]
            set best [expr {min($best, $distance)}]
        }
        set worst [expr {max($worst, $best)}]
    }
    return $worst
}

proc proof_case {name params} {
    set dir [scratch proof_$name]
    set exact [::dewmoc::twonode::exact $params]
    set margin [::dewmoc::twonode::margin $params]
    set pz [ngspice_pz $dir $params]
    set ac [ngspice_ac $dir $params]
    dict create poles [worst_match [dict get $exact poles] [dict get $pz poles]] \
        zeros [worst_match [dict get $exact zeros] [dict get $pz zeros]] \
        ugf [relative [dict get $margin ugf_hz] [dict get $ac ugf_hz]] \
        pm [relative [dict get $margin pm_deg] [dict get $ac pm_deg]] \
        gain [expr {abs([dict get $margin gain_db] - [dict get $ac gain_db])}]
}

# the 10 Hz gain of .ac sits on the dc gain only while p1 lies well above 10 Hz, which holds here
proc proof_holds {result} {
    expr {[dict get $result poles] < 0.01 && [dict get $result zeros] < 0.01 && [dict get $result ugf] < 0.01
        && [dict get $result pm] < 0.01 && [dict get $result gain] < 0.1}
}

test proof_two_poles {exact poles, zero, crossover and margin within 1 percent of ngspice, Rz = 0} -body {
    set result [proof_case two_poles $twonode_case(well_separated)]
    list [proof_holds $result] $result
} -match glob -result {1 *}

test proof_with_rz {the cubic with Rz within 1 percent of ngspice} -body {
    set result [proof_case with_rz $twonode_case(with_rz)]
    list [proof_holds $result] $result
} -match glob -result {1 *}

test proof_complex_pair {complex poles kept complex and within 1 percent of ngspice} -body {
    set dir [scratch proof_complex]
    set exact [::dewmoc::twonode::exact $twonode_case(complex)]
    set pz [ngspice_pz $dir $twonode_case(complex)]
    set simulated_complex [expr {[llength [lsearch -all -inline -not -index 1 [dict get $pz poles] 0.000000000000e+00]] == 2}]
    list [dict get $exact complex] $simulated_complex [expr {[worst_match [dict get $exact poles] [dict get $pz poles]] < 0.01}]
} -result {1 1 1}

test proof_well_separated_approximations {p1 = -c/b and p2 = -b/a within 2 percent of the poles of ngspice, ratio over 100} -body {
    set dir [scratch proof_separated]
    set pz [ngspice_pz $dir $twonode_case(well_separated)]
    set poles [lsort -real -decreasing -index 0 [dict get $pz poles]]
    lassign $poles first second
    set approximate [::dewmoc::twonode::approximate $twonode_case(well_separated)]
    list [expr {[lindex $second 0] / [lindex $first 0] > 100}] \
        [expr {[relative [dict get $approximate p1] [lindex $first 0]] < 0.02}] \
        [expr {[relative [dict get $approximate p2] [lindex $second 0]] < 0.02}]
} -result {1 1 1}

test proof_near_complex {ngspice puts the poles under 4 apart, and the tool flags the case} -body {
    set case [with_ratio $twonode_base(close) $twonode_ratio(near_complex)]
    set dir [scratch proof_near]
    set poles [lsort -real -decreasing -index 0 [dict get [ngspice_pz $dir $case] poles]]
    lassign $poles first second
    list [expr {[lindex $second 0] / [lindex $first 0] < 4}] [dict get [::dewmoc::twonode::separation $case] flagged]
} -result {1 1}

test proof_signed_off_tt {the signed-off amplifier's model at tt, Rz and C1 as the tool found them, within 1 percent} -body {
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp.spice]]
    set params [dict get [::dewmoc::circuit::evaluate $design [::dewmoc::spec::corner $spec tt]] params]
    set result [proof_case signed_off_tt $params]
    list [proof_holds $result] $result
} -match glob -result {1 *}

# the zero by the proof's fit of .ac, on the two-node circuit whose zero 1 / (cc (1/gm2 - rz)) is known by hand

# the sweep of the circuit as the proof reads the amplifier's, swept as the proof sweeps it
proc ngspice_sweep {dir params} {
    lassign $::dewmoc::proof::sweep points first last
    set deck "two-node model, transfer\n[twonode_circuit $params]\n.control\nset numdgt = 12\n"
    append deck "ac dec $points $first $last\nwrdata transfer.txt v(out)\n.endc\n.end\n"
    ngspice $dir ac $deck
    ::dewmoc::proof::read_sweep [file join $dir transfer.txt] $first $last "sweep of the two-node model in $dir"
}

proc hand_zero {params} {
    dict with params {}
    expr {1.0 / ($cc * (1.0 / $gm2 - $rz))}
}

proc fitted_zero {name params} {
    set fit [::dewmoc::proof::sweep_zero [ngspice_sweep [scratch fit_$name] $params] "fit of $name"]
    dict get $fit zero
}

test fit_hand_zero {with rz = 5 kOhm the fit finds the zero -1.0667e8 rad/s of 1 / (cc (1/gm2 - rz)) within 1e-4} -body {
    set zero [fitted_zero with_rz $twonode_case(with_rz)]
    set hand [hand_zero $twonode_case(with_rz)]
    list [format %.5g $hand] [expr {[relative [lindex $zero 0] $hand] < 1e-4}] [lindex $zero 1]
} -result {-1.0667e+08 1 0.0}

test fit_hand_right_half_zero {with rz = 0 and gm2 = 0.2 mS the fit finds the right-half-plane zero gm2 / cc = 8e7 rad/s} -body {
    set params [dict replace $twonode_case(with_rz) gm2 0.2e-3 rz 0]
    set zero [fitted_zero right_half $params]
    set hand [hand_zero $params]
    list [format %.5g $hand] [expr {[relative [lindex $zero 0] $hand] < 1e-4}] [lindex $zero 1]
} -result {8e+07 1 0.0}

# rz moves the circuit's zero to 1/1.149 and 1/1.151 of the base's, which stands for the tool's figure
test fit_zero_tolerance_edges {a tool zero 14.9 percent from the fitted zero of the circuit passes the proof, 15.1 percent fails} -body {
    set base $twonode_case(with_rz)
    set tool [list [hand_zero $base] 0.0]
    lmap factor {1.149 1.151} {
        set params [dict replace $base rz [expr {1.0 / [dict get $base gm2] + $factor * ([dict get $base rz] - 1.0 / [dict get $base gm2])}]]
        set zero [fitted_zero tolerance_$factor $params]
        dict get [::dewmoc::proof::judge zero $tool $tool $zero] pass
    }
} -result {1 0}

cleanupTests
