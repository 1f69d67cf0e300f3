source [file join [file dirname [info script]] common.tcl]

set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
set choices [::dewmoc::size::read [file join $::root designs miller_opamp.design]]
set corner [::dewmoc::spec::corner $spec tt]
set process [dict get $corner process]
set temp [::dewmoc::circuit::table_temp [dict get $corner temp]]
set unit [dict get $choices unit_current]
set lengths [::dewmoc::tables::lengths sg13_hv_nmos $process $temp]

# 8 tail and 36 second-stage units; match_mirror replaces the mirror
set design [::dewmoc::size::build $choices $spec 8 36 [expr {[dict get $choices cc_min] * 1e-12}] {4 10 1}]

# match_mirror with an offset sigma target in mV and design file entries replaced
proc matched_mirror {sigma args} {
    set targets [::dewmoc::size::targets $::choices $::spec]
    dict set targets offset_sigma_target value $sigma
    ::dewmoc::size::match_mirror [dict replace $::choices {*}$args] $::spec $::design $targets
}

# nmos current density at the driver's gate voltage for its 36 units at vcm, on gate and drain of a mirror of length l
proc mirror_density {l} {
    set driver [dict get $::design XMN5]
    set gate [::dewmoc::tables::vgs_for sg13_hv_nmos $::process $::temp [dict get $driver l] \
        [expr {36 * $::unit / [dict get $driver w]}] [dict get $::corner params vcm] 0.0]
    dict get [::dewmoc::tables::point sg13_hv_nmos $::process $::temp $l $gate $gate 0.0] id_w
}

# half tail current

test mirror_half_tail {the mirror at the driver's gate voltage carries half of 8 tail units, or up to one 10 nm step a finger more} -body {
    lassign [matched_mirror 100.0] width length fingers
    set density [mirror_density $length]
    set surplus [expr {$width * $density - 4 * $unit}]
    expr {$surplus >= -1e-9 * $unit && $surplus < $fingers * 0.01 * $density}
} -result 1

# fingers

test mirror_fingers {a finger just over the width gives 1, just under 2, just over half of it 2 and just under half 3} -body {
    set ideal [expr {4 * $unit / [mirror_density [lindex [matched_mirror 100.0] 1]]}]
    lmap scale {1.001 0.999 0.5005 0.4995} {
        lindex [matched_mirror 100.0 finger_width [expr {$ideal * $scale}]] 2
    }
} -result {1 2 2 3}

test mirror_fingers_on_grid {each mirror finger on the 10 nm grid, at or up to one step a finger over the tables' width} -body {
    set ideal [expr {4 * $unit / [mirror_density [lindex [matched_mirror 100.0] 1]]}]
    lmap scale {1.001 0.999 0.5005 0.4995} {
        lassign [matched_mirror 100.0 finger_width [expr {$ideal * $scale}]] width - fingers
        set steps [expr {$width / $fingers / 0.01}]
        expr {abs($steps - round($steps)) < 1e-6 && $width >= $ideal - 1e-9 && $width < $ideal + $fingers * 0.01}
    }
} -result {1 1 1 1}

test mirror_fingers_wmin {fingers 10 percent under the kit's wmin are widened to it, and 10 percent over it are kept} -body {
    set wmin [dict get [::dewmoc::tables::kit sg13_hv_nmos] wmin]
    set ideal [expr {4 * $unit / [mirror_density [lindex [matched_mirror 100.0] 1]]}]
    lassign [matched_mirror 100.0 finger_width [expr {0.9 * $wmin}]] narrow - narrow_fingers
    lassign [matched_mirror 100.0 finger_width [expr {1.1 * $wmin}]] wide - wide_fingers
    list [expr {abs($narrow - $narrow_fingers * $wmin) < 1e-9}] [expr {$wide >= $ideal - 1e-9 && $wide < $ideal + $wide_fingers * 0.01}]
} -result {1 1}

# length

# the pick allows 1e-9 um, and 4 + 1e-9 - 1e-9 is 4 in doubles
test mirror_length_on_table {a mirror_length on a table length or 1e-9 um over takes it, 2e-9 or 0.001 um over the next, 0.001 um under it} -body {
    set at [lindex $lengths 4]
    lmap asked [list $at [expr {$at + 1e-9}] [expr {$at + 2e-9}] [expr {$at + 0.001}] [expr {$at - 0.001}]] {
        lindex [matched_mirror 100.0 mirror_length $asked] 1
    }
} -result [lmap index {4 4 5 5 4} {lindex $lengths $index}]

test mirror_length_sigma {a target at the first length's sigma keeps that length, one 0.1 percent under takes the next} -body {
    set at [lindex $lengths 4]
    set sigma [lindex [matched_mirror 100.0 mirror_length $at] 3]
    lassign [matched_mirror $sigma mirror_length $at] - kept
    lassign [matched_mirror [expr {$sigma * 0.999}] mirror_length $at] - next - reached
    list $kept $next [expr {$reached <= $sigma * 0.999}]
} -result [list [lindex $lengths 4] [lindex $lengths 5] 1]

test mirror_length_longest {the longest table length is taken, and 0.001 um past it refused} -body {
    set longest [lindex $lengths end]
    list [lindex [matched_mirror 100.0 mirror_length $longest] 1] \
        [refusal {matched_mirror 100.0 mirror_length [expr {$longest + 0.001}]}]
} -match glob -result [list [lindex $lengths end] {the device tables hold no nmos length of * um or more for the mirror}]

test mirror_sigma_out_of_reach {a sigma target that no length meets is refused with the sigma at the longest} -body {
    refusal {matched_mirror 0.001}
} -match glob -result "offset_sigma: the target of 0.001 mV is out of reach with a matched mirror; the best is * mV with the mirror at l [lindex $lengths end] um"

cleanupTests
