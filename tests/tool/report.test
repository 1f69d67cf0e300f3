source [file join [file dirname [info script]] common.tcl]

set minimum {name phase_margin min 55}
set maximum {name supply_current max 250}
set window {name systematic_offset min -0.5 max 0.5}

test worst_least_first {the least of a min row, given first} -body {
    ::dewmoc::report::worst {{a 58.0} {b 61.0}} $minimum
} -result {a 58.0 1}

test worst_least_last {the least of a min row, given last} -body {
    ::dewmoc::report::worst {{b 61.0} {a 58.0}} $minimum
} -result {a 58.0 1}

test worst_greatest_first {the greatest of a max row, given first} -body {
    ::dewmoc::report::worst {{a 190.0} {b 120.0}} $maximum
} -result {a 190.0 1}

test worst_greatest_last {the greatest of a max row, given last} -body {
    ::dewmoc::report::worst {{b 120.0} {a 190.0}} $maximum
} -result {a 190.0 1}

test worst_window_both_orders {the value nearest an edge of a two-sided row, in both orders} -body {
    list [::dewmoc::report::worst {{a -0.4} {b 0.45}} $window] [::dewmoc::report::worst {{b 0.45} {a -0.4}} $window]
} -result {{b 0.45 1} {b 0.45 1}}

test worst_just_past_min {54.999 deg misses a limit of 55} -body {
    ::dewmoc::report::worst {{a 60.0} {b 54.999}} $minimum
} -result {b 54.999 0}

test worst_at_min {55 deg meets a limit of 55} -body {
    lindex [::dewmoc::report::worst {{a 55.0}} $minimum] 2
} -result 1

test worst_just_past_max {250.001 uA misses a limit of 250} -body {
    ::dewmoc::report::worst {{a 250.001}} $maximum
} -result {a 250.001 0}

test worst_missing_value {a corner with no figure is the worst and misses} -body {
    ::dewmoc::report::worst {{a 60.0} {b {}} {c 50.0}} $minimum
} -result {b {} 0}

test worst_nothing {no values is refused} -body {
    refusal {::dewmoc::report::worst {} $minimum}
} -result {no values to pick the worst of for phase_margin}

# the command line, in a folder of its own; a refusal must leave no file behind
proc dewmoc_run {name args} {
    set dir [scratch cli_$name]
    set out [file join $dir report.txt]
    set status [catch {exec tclsh [file join $::root bin dewmoc] {*}$args --out $out 2>@1} message]
    list $status [file exists $out] $message
}

test cli_missing_spec {a missing specification fails, names the file and writes nothing} -body {
    dewmoc_run missing_spec report --spec [file join $::root build no_such.toml]
} -match glob -result {1 0 {dewmoc: specification */no_such.toml cannot be read*}}

test cli_garbled_spec {a garbled specification fails and writes nothing} -body {
    set path [file join [scratch cli_garbled_input] limits.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\nname = "
    close $handle
    dewmoc_run garbled_spec report --spec $path
} -match glob -result {1 0 {dewmoc: specification * is not valid TOML*}}

test cli_missing_tables {an empty table folder fails, names the table and writes nothing} -body {
    dewmoc_run missing_tables report --tables [scratch cli_empty_tables]
} -match glob -result {1 0 {dewmoc: *cli_empty_tables*}}

test cli_unreachable_margin {a phase margin of 95 deg is refused before anything is written} -body {
    dewmoc_run unreachable report --margin 95
} -match glob -result {1 0 {dewmoc: a phase margin of 95 degrees cannot be placed*}}

test cli_bad_option {an unknown option fails with the usage} -body {
    lrange [dewmoc_run bad_option report --netlists x] 0 1
} -result {1 0}

test cli_report_every_corner {the report covers every locked corner, the rows, the placement and the fault margins} -body {
    lassign [dewmoc_run report report] status written message
    set handle [open [file join $::root build tests tool cli_report report.txt]]
    set text [read $handle]
    close $handle
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    set missing {}
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        if {![regexp -line "^$name: " $text] || ![regexp -line "^  $name +p2 needed" $text]} {
            lappend missing $name
        }
    }
    foreach heading {{worst corner of each row} {fault margins} {  cc_area_halved } {  second_stage_halved }} {
        if {[string first $heading $text] < 0} {
            lappend missing $heading
        }
    }
    list $status $written $missing
} -result {0 1 {}}

# the tool's design, where the halved second stage also pulls the crossover under its limit at ss_2v7_125
test fault_rows_named {each fault names every loop row it misses, and the clean design none} -body {
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp_tool.spice]]
    lmap entry [::dewmoc::report::faults $design $spec] {
        list [dict get $entry fault] [dict get $entry failing] [dict get $entry ugf_corner]
    }
} -result {{clean {} ss_2v7_125} {cc_area_halved phase_margin ss_2v7_125} {second_stage_halved {phase_margin unity_gain_frequency} ss_2v7_125}}

# the hand-sized netlist at tt, whose Rz moves p2 off its approximation by more than the printed digits
test corner_text_pole_errors {the printed p1 and p2 errors are 100 (approximate / exact - 1) of the same evaluation} -body {
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    set corner [::dewmoc::spec::corner $spec tt]
    set evaluation [::dewmoc::circuit::evaluate [::dewmoc::circuit::read_netlist [file join $::root tests cases hand_design.spice]] $corner]
    regexp {off by (\S+) % \(p1\) and (\S+) % \(p2\)} [::dewmoc::report::corner_text $corner $evaluation] -> p1 p2
    lmap printed [list $p1 $p2] index {0 1} name {p1 p2} {
        set exact [lindex [dict get $evaluation exact poles] $index 0]
        expr {$printed eq [format %+.2f [expr {100 * ([dict get $evaluation approximate $name] / $exact - 1)}]]}
    }
} -result {1 1}

# roots and the model line, against values worked out by hand
set pi [expr {acos(-1)}]

test report_hz_over_two_pi {an angular frequency of 2 pi 1500 rad/s is 1500 Hz, on either side of zero} -body {
    list [format %.6f [::dewmoc::report::hz [expr {-2 * $pi * 1500}]]] \
        [format %.6f [::dewmoc::report::hz [expr {2 * $pi * 1500}]]] \
        [::dewmoc::report::root_text [list [expr {-2 * $pi * 2.5e6}] 0]]
} -result {1500.000000 1500.000000 {2.5e+06 Hz}}

test report_complex_root_hz {both parts of a complex root are divided by 2 pi, with their signs} -body {
    list [::dewmoc::report::root_text [list [expr {-2 * $pi * 1500}] [expr {2 * $pi * 250}]]] \
        [::dewmoc::report::root_text [list [expr {-2 * $pi * 1500}] [expr {-2 * $pi * 250}]]]
} -result {{(-1500 +250j) Hz} {(-1500 -250j) Hz}}

test corner_text_model_units {the model line prints round small-signal values in uS, mS, fF, pF and kOhm} -body {
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    set corner [::dewmoc::spec::corner $spec tt]
    set evaluation [::dewmoc::circuit::evaluate [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp.spice]] $corner]
    dict set evaluation params [dict replace [dict get $evaluation params] gm1 75e-6 go1 0.25e-6 gm2 0.5e-3 go2 4.5e-6 \
        c1 120e-15 cl 10e-12 cc 2.5e-12 rz 8.5e3]
    regexp -line -inline {^  model .*$} [::dewmoc::report::corner_text $corner $evaluation]
} -result {{  model     gm1 75.00 uS, go1 0.2500 uS, gm2 0.5000 mS, go2 4.500 uS, C1 120.0 fF, CL 10.000 pF, Cc 2.5000 pF, Rz 8.500 kOhm}}

# the ratio is printed to two places from the unrounded pole frequencies, which the line shows to four digits
test report_placement_ratio {the placement line's times is the design's p2 over the p2 needed, at each corner} -body {
    set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
    dict set spec corner [list [::dewmoc::spec::corner $spec tt] [::dewmoc::spec::corner $spec ss_2v7_125]]
    set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp.spice]]
    set text [::dewmoc::report::text $design $spec netlist/miller_opamp.spice]
    set found {}
    foreach {-> name needed actual times} [regexp -all -line -inline \
            {^  (\S+) +p2 needed (\S+) Hz, design (\S+) Hz \((\S+) times\);} $text] {
        lappend found $name [expr {abs($times - $actual / $needed) < 0.006}]
    }
    set found
} -result {tt 1 ss_2v7_125 1}

cleanupTests
