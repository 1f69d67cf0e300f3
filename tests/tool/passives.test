source [file join [file dirname [info script]] common.tcl]

# rppd and cap_cmim as the kit's models simulate them, at corners and temperatures both ends
proc passives_simulated {res cap temp} {
    set dir [scratch passives_${res}_${cap}_$temp]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set deck "rppd and cap_cmim at one corner\n.lib cornerRES.lib res_$res\n.lib cornerCAP.lib cap_$cap\n.temp $temp\n"
    append deck "x1 a 0 0 rppd w=1u l=65u b=0\nx2 b 0 0 rppd w=0.5u l=5u b=0\nx3 c 0 0 rppd w=2u l=10u b=1\n"
    append deck "xc d 0 cap_cmim w=40u l=20u\n"
    append deck "va a 0 0.1\nvb b 0 0.1\nvc c 0 0.1\nvd d 0 dc 0 ac 1\n.control\nset numdgt = 10\nop\n"
    append deck "let ra = 0.1/-i(va)\nlet rb = 0.1/-i(vb)\nlet rc = 0.1/-i(vc)\nprint ra rb rc\n"
    append deck "ac lin 1 1e5 1e5\nlet cd = imag(-i(vd))/(2*pi*1e5)\nprint cd\n.endc\n.end\n"
    set log [ngspice $dir passives $deck]
    list [logged $log ra] [logged $log rb] [logged $log rc] [logged $log cd]
}

proc passives_tool {res cap temp} {
    list [::dewmoc::passives::resistance $res $temp 1 65] [::dewmoc::passives::resistance $res $temp 0.5 5] \
        [::dewmoc::passives::resistance $res $temp 2 10 1] [::dewmoc::passives::capacitance $cap $temp 40 20]
}

foreach {res cap temp label} {wcs wcs 125 125 bcs bcs -40 m40 typ typ 27 27} {
    test passives_${res}_${cap}_$label "rppd and cap_cmim at res $res, cap $cap, $temp C within 0.05 percent of ngspice" -body {
        lmap tool [passives_tool $res $cap $temp] simulated [passives_simulated $res $cap $temp] {
            expr {[relative $tool $simulated] < 5e-4}
        }
    } -result {1 1 1 1}
}

test passives_corner_order {rppd and cap_cmim rise from bcs through typ to wcs} -body {
    set r [lmap corner {bcs typ wcs} {::dewmoc::passives::resistance $corner 27 1 20}]
    set c [lmap corner {bcs typ wcs} {::dewmoc::passives::capacitance $corner 27 40 40}]
    list [expr {[lindex $r 0] < [lindex $r 1] && [lindex $r 1] < [lindex $r 2]}] \
        [expr {[lindex $c 0] < [lindex $c 1] && [lindex $c 1] < [lindex $c 2]}]
} -result {1 1}

test passives_round_trip {length_for and side_for give back the value they were asked for, to the 5 nm grid} -body {
    set length [::dewmoc::passives::length_for typ 27 1 5208.34]
    set side [::dewmoc::passives::side_for typ 27 2.4064e-12]
    list $length $side
} -result {20.0 40.0}

# the kit's temperature coefficients act on the distance from 27 C, so at 27 C only rsh, the ends and the
# plate densities remain
test passives_resistance_temperature {rppd by hand from the kit's model at 27 C and at 125 C} -body {
    set model [::dewmoc::passives::rppd typ]
    set body [expr {[dict get $model rsh] * 20e-6 / (1e-6 + [dict get $model weff] + [dict get $model xw])}]
    set ends [expr {2 * [dict get $model rzspec] / 1e-6}]
    set hot [expr {$body * (1 + [dict get $model tc1] * 98 + [dict get $model tc2] * 98 * 98)
                   + $ends * (1 + [dict get $model tc1rc] * 98)}]
    list [expr {[relative [::dewmoc::passives::resistance typ 27 1 20] [expr {$body + $ends}]] < 1e-12}] \
        [expr {[relative [::dewmoc::passives::resistance typ 125 1 20] $hot] < 1e-12}]
} -result {1 1}

test passives_capacitance_temperature {cap_cmim by hand from the kit's model at 27 C and at 125 C} -body {
    set model [::dewmoc::passives::cmim typ]
    set plain [expr {[dict get $model area] * 40 * 20 + [dict get $model perimeter] * 2 * 60}]
    set factor [expr {1 + [dict get $model tc1] * 98 + [dict get $model tc2] * 98 * 98}]
    list [expr {[relative [::dewmoc::passives::capacitance typ 27 40 20] $plain] < 1e-12}] \
        [expr {[relative [::dewmoc::passives::capacitance typ 125 40 20] [expr {$plain * $factor}]] < 1e-12}]
} -result {1 1}

# a 100 um side, because 27 K more or less of TC1 moves a side by about 5 nm per 100 um
test passives_side_for_temperature {the hand-worked capacitance of a 100 um plate at 27 C and at 125 C gives back 100 um} -body {
    set model [::dewmoc::passives::cmim typ]
    set plain [expr {[dict get $model area] * 100 * 100 + [dict get $model perimeter] * 400}]
    set factor [expr {1 + [dict get $model tc1] * 98 + [dict get $model tc2] * 98 * 98}]
    list [::dewmoc::passives::side_for typ 27 $plain] [::dewmoc::passives::side_for typ 125 [expr {$plain * $factor}]]
} -result {100.0 100.0}

# a 400 um side, because the kit's TC2 moves a side by about 2 nm per 100 um at 125 C, which a smaller plate
# hides in the 5 nm grid
test passives_side_for_tc2 {the hand-worked capacitance of a 400 um plate at 125 C, TC2 included, gives back 400 um} -body {
    set model [::dewmoc::passives::cmim typ]
    set plain [expr {[dict get $model area] * 400 * 400 + [dict get $model perimeter] * 1600}]
    set factor [expr {1 + [dict get $model tc1] * 98 + [dict get $model tc2] * 98 * 98}]
    list [dict get $model tc2] [::dewmoc::passives::side_for typ 125 [expr {$plain * $factor}]]
} -result {2e-9 400.0}

test passives_low_resistance_refused {an rppd cannot be lower than its two ends} -body {
    refusal {::dewmoc::passives::length_for typ 27 1 50}
} -match glob -result {an rppd of width 1 um cannot be as low as 50 Ohm}

test passives_unknown_corner {a passive corner the kit does not have is refused} -body {
    refusal {::dewmoc::passives::resistance nokit 27 1 20}
} -match glob -result {kit model file cornerRES.lib has no line matching*}

test passives_garbled_kit {a kit copy whose rppd model lacks tc1 is refused} -body {
    set dir [scratch passives_garbled]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach name {cornerRES.lib resistors_mod.lib} {
        file copy [file join $kit $name] $dir
    }
    set handle [open [file join $dir resistors_mod.lib]]
    set text [read $handle]
    close $handle
    set handle [open [file join $dir resistors_mod.lib] w]
    puts -nonewline $handle [regsub {\+tc1=170e-6} $text {+tc1=}]
    close $handle
    set ::dewmoc::passives::models $dir
    array unset ::dewmoc::passives::cache
    set message [refusal {::dewmoc::passives::resistance typ 27 1 20}]
    set ::dewmoc::passives::models {}
    array unset ::dewmoc::passives::cache
    set message
} -result {kit model file resistors_mod.lib gives no rppd tc1}

cleanupTests
