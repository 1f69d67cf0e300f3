source [file join [file dirname [info script]] common.tcl]

set budget_file [file join $::root designs starting_budget.txt]
set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]

proc budget_variant {name from to} {
    variant_file $::budget_file budget_$name $from $to
}

test budget_sized_at_tt {the budget's devices give its currents, gm1, gm2 and Cc back at tt} -body {
    set design [::dewmoc::budget::design [::dewmoc::budget::read $budget_file] $spec]
    set evaluation [::dewmoc::circuit::evaluate $design [::dewmoc::spec::corner $spec tt]]
    set currents [dict get $evaluation currents]
    set params [dict get $evaluation params]
    list [expr {[relative [dict get $currents branch] 5e-6] < 0.02}] \
        [expr {[relative [dict get $currents tail] 20e-6] < 0.03}] \
        [expr {[relative [dict get $currents second] 90e-6] < 0.03}] \
        [expr {[relative [dict get $params gm1] 70e-6] < 0.03}] \
        [expr {[relative [dict get $params gm2] 0.8e-3] < 0.03}] \
        [expr {[relative [dict get $evaluation cc] 2.5e-12] < 0.005}] \
        [dict get $design XMP3 ng] [dict get $design XMP6 ng] [dict get $design XMN2 ng]
} -result {1 1 1 1 1 1 4 18 8}

test budget_missing_file {a missing budget is refused} -body {
    refusal {::dewmoc::budget::read [file join $::root build no_such_budget.txt]}
} -match glob -result {budget */no_such_budget.txt cannot be read}

test budget_missing_entry {a budget without gm1 is refused} -body {
    refusal {::dewmoc::budget::read [budget_variant no_gm1 {^gm1 .*$} {}]}
} -match glob -result {budget * has no gm1}

test budget_garbled_value {gm2 given as 0.8m is refused} -body {
    refusal {::dewmoc::budget::read [budget_variant garbled {^gm2 .*$} {gm2 0.8m}]}
} -match glob -result {*gm2 has '0.8m', not a positive number}

test budget_unknown_entry {an entry the tool does not know is refused} -body {
    refusal {::dewmoc::budget::read [budget_variant unknown {^gm2 (.*)$} "gm2 \\1\ngm3 1e-3"]}
} -match glob -result {*no entry is called gm3}

test budget_twice {an entry given twice is refused} -body {
    refusal {::dewmoc::budget::read [budget_variant twice {^gm2 (.*)$} "gm2 \\1\ngm2 1e-3"]}
} -match glob -result {*gm2 is given twice}

test budget_value_count {a mirror without its finger count is refused} -body {
    refusal {::dewmoc::budget::read [budget_variant count {^mirror .*$} {mirror 4 10}]}
} -match glob -result {*mirror takes 3 value(s), not 2}

test budget_gm1_unreachable {gm1 of 1 mS from a 10 uA device needs a gm/ID of 100, which is refused} -body {
    refusal {::dewmoc::budget::design [::dewmoc::budget::read [budget_variant gm1_high {^gm1 .*$} {gm1 1e-3}]] $spec}
} -match glob -result {gm1 needs a gm/ID of 100, above the * that a 2.5 um sg13_hv_pmos reaches at tt}

test budget_gm2_unreachable {gm2 of 10 uS from 90 uA needs a gm/ID of 0.11, which is refused} -body {
    refusal {::dewmoc::budget::design [::dewmoc::budget::read [budget_variant gm2_low {^gm2 .*$} {gm2 10e-6}]] $spec}
} -match glob -result {gm2 needs a gm/ID of 0.111, under what a 1 um sg13_hv_nmos gives at 2.5 V}

test budget_cli_garbled {a garbled budget on the command line writes nothing} -body {
    set out [file join [scratch budget_cli] report.txt]
    set status [catch {exec tclsh [file join $::root bin dewmoc] report \
        --budget [budget_variant cli {^cc .*$} {cc two}] --out $out 2>@1} message]
    list $status [file exists $out] $message
} -match glob -result {1 0 {dewmoc: budget * cc has 'two', not a positive number*}}

test budget_rz_from_gm {Rz is 1/gm2 + 1/(zero_ratio gm1) of the budget, within half a 5 nm step of rppd} -body {
    set budget [::dewmoc::budget::read $budget_file]
    set design [::dewmoc::budget::design $budget $spec]
    set corner [::dewmoc::spec::corner $spec tt]
    set rz [expr {1.0 / [dict get $budget gm2] + 1.0 / ([dict get $budget zero_ratio] * [dict get $budget gm1])}]
    set w [dict get $design XRZ w]
    set l [dict get $design XRZ l]
    set r [::dewmoc::passives::resistance [dict get $corner res] [dict get $corner temp] $w $l]
    set step [expr {[::dewmoc::passives::resistance [dict get $corner res] [dict get $corner temp] $w [expr {$l + 0.005}]] - $r}]
    expr {abs($r - $rz) <= 0.5 * $step * (1 + 1e-9)}
} -result 1

# the pair's 10 uA at a gm/ID of 7 in a 2.5 um pmos at tt, and the width the tables give it at that gm/ID
set pair_state {process tt temp 27 vdd 3.3}
set pair_vgs [::dewmoc::budget::vgs_for_ratio $pair_state sg13_hv_pmos 2.5 7.0 1.1 gm1]
set pair_width [expr {10e-6 / [dict get [::dewmoc::tables::point sg13_hv_pmos tt 27 2.5 $pair_vgs 1.1 0.0] id_w]}]

proc pair_fingers {finger} {
    ::dewmoc::budget::width_for $::pair_state sg13_hv_pmos 2.5 10e-6 7.0 1.1 $finger gm1
}

test budget_fingers_even {fingers just over a quarter of the width give 4, just under give 6, and wider than it 2} -body {
    lmap scale {0.25025 0.24975 2.0} {lindex [pair_fingers [expr {$pair_width * $scale}]] 1}
} -result {4 6 2}

test budget_fingers_on_grid {each finger on the 10 nm grid, at or up to one step a finger over the tables' width} -body {
    lmap scale {0.25025 0.24975 2.0} {
        lassign [pair_fingers [expr {$pair_width * $scale}]] width fingers
        set steps [expr {$width / $fingers / 0.01}]
        expr {abs($steps - round($steps)) < 1e-6 && $width >= $pair_width - 1e-9 && $width < $pair_width + $fingers * 0.01}
    }
} -result {1 1 1}

test finger_grid_edges {a finger on the grid stays, 0.1 nm over or 9.9 nm under takes the step above, and one under wmin takes wmin} -body {
    lmap width {13.4 13.4004 13.3604 0.4} {::dewmoc::budget::finger_grid sg13_hv_nmos $width 4}
} -result {13.4 13.44 13.4 0.6}

test finger_grid_wmin {fingers just under and just over the kit's 0.15 um wmin, for both kinds} -body {
    lmap kind {sg13_hv_nmos sg13_hv_pmos} {
        list [::dewmoc::budget::finger_grid $kind 0.29 2] [::dewmoc::budget::finger_grid $kind 0.32 2]
    }
} -result {{0.3 0.32} {0.3 0.32}}

# the core at tt from Rb as drawn: XMN1's gate voltage is XMN2's plus the drop on Rb, with XMN2's drain at
# pbias = VDD - VSG(XMP2), so its drain-source voltage is VDD - VSG - V(src); one 5 nm step of rppd is the tolerance
test budget_core_balanced_at_tt {Rb puts V(src) where VGS1 = VGS2 + V(src) at the branch current} -body {
    set budget [::dewmoc::budget::read $budget_file]
    set design [::dewmoc::budget::design $budget $spec]
    set corner [::dewmoc::spec::corner $spec tt]
    set vdd [dict get $corner vdd]
    set state [dict create design $design process [dict get $corner process] \
        temp [::dewmoc::circuit::table_temp [dict get $corner temp]] vdd $vdd]
    set current [dict get $budget branch_current]
    set w [dict get $design XRB w]
    set l [dict get $design XRB l]
    set rb [::dewmoc::passives::resistance [dict get $corner res] [dict get $corner temp] $w $l]
    set step [expr {[::dewmoc::passives::resistance [dict get $corner res] [dict get $corner temp] $w [expr {$l + 0.005}]] - $rb}]
    set source [expr {$rb * $current}]
    set vsg [::dewmoc::circuit::diode_voltage $state XMP2 $current]
    set vgs1 [::dewmoc::circuit::diode_voltage $state XMN1 $current]
    set vgs2 [::dewmoc::circuit::gate_voltage $state XMN2 $current [expr {$vdd - $vsg - $source}] $source]
    expr {abs($vgs1 - $vgs2 - $source) <= $step * $current}
} -result 1

cleanupTests
