source [file join [file dirname [info script]] common.tcl]

set design_file [file join $::root designs miller_opamp.design]
set limits [file join $::root signoff miller_opamp.limits.toml]
set spec [::dewmoc::spec::load $limits]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the committed design file with one entry's line replaced, or dropped where the line is empty
proc edited_design {dir entry line} {
    set lines {}
    foreach old [split [slurp $::design_file] \n] {
        if {[lindex [regexp -inline {^\S+} $old] 0] eq $entry} {
            if {$line ne {}} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    set path [file join $dir edited.design]
    spill $path [join $lines \n]
    return $path
}

# the locked limits with only the named corners, for searches that must stay short
proc limits_at {dir names} {
    set kept {}
    set block {}
    foreach line [split [slurp $::limits] \n] {
        if {[regexp {^\[\[} $line]} {
            lappend kept $block
            set block {}
        }
        lappend block $line
    }
    lappend kept $block
    set text {}
    foreach block $kept {
        if {[lindex $block 0] eq {[[corner]]}} {
            regexp -line {^name = "(\S+)"} [join $block \n] -> name
            if {$name ni $names} {
                continue
            }
        }
        append text [join $block \n] \n
    }
    set path [file join $dir limits.toml]
    spill $path $text
    return $path
}

# bin/dewmoc size into a scratch folder: exit status, its message and the files it left
proc size_run {dir design {spec {}}} {
    set command [list [info nameofexecutable] [file join $::root bin dewmoc] size --design $design \
        --sizes [file join $dir out.sizes] --netlist [file join $dir out.spice]]
    if {$spec ne {}} {
        lappend command --spec $spec
    }
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec {*}$command 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    regsub {^dewmoc: } $message {} message
    list $status $message [lsort [glob -nocomplain -tails -directory $dir out.*]]
}

# design file

test design_reads {the committed design file reads, with every entry} -body {
    set choices [::dewmoc::size::read $design_file]
    list [dict size $choices] [dict get $choices startup_sense] [dict get $choices pm_target]
} -result {24 {8 1} 58}

test design_missing_entry {a design file without pair_gm_id fails and writes nothing} -body {
    set dir [scratch size_missing]
    size_run $dir [edited_design $dir pair_gm_id {}]
} -match glob -result {1 {*has no pair_gm_id*} {}}

test design_garbled_value {a word where a number belongs fails and writes nothing} -body {
    set dir [scratch size_garbled]
    size_run $dir [edited_design $dir pair_gm_id {pair_gm_id twelve}]
} -match glob -result {1 {*pair_gm_id has 'twelve', not a positive number*} {}}

test design_unknown_entry {an entry the tool does not know is refused} -body {
    set dir [scratch size_unknown]
    refusal {::dewmoc::size::read [edited_design $dir pair_gm_id {pair_gmid 12}]}
} -match glob -result {*no entry is called pair_gmid*}

test design_value_count {an entry with one value too many is refused} -body {
    set dir [scratch size_count]
    refusal {::dewmoc::size::read [edited_design $dir startup_sense {startup_sense 8 1 1}]}
} -match glob -result {*startup_sense takes 2 value(s), not 3*}

test design_twice {an entry given twice is refused} -body {
    set dir [scratch size_twice]
    refusal {::dewmoc::size::read [edited_design $dir pm_target "pm_target 60\npm_target 62"]}
} -match glob -result {*pm_target is given twice*}

test design_not_whole {a fractional count of fingers is refused} -body {
    set dir [scratch size_fraction]
    refusal {::dewmoc::size::read [edited_design $dir core_fingers {core_fingers 2.5}]}
} -match glob -result {*core_fingers is '2.5', not a whole number*}

test design_negative {a negative length is refused} -body {
    set dir [scratch size_negative]
    refusal {::dewmoc::size::read [edited_design $dir pair_length {pair_length -2.5}]}
} -match glob -result {*pair_length has '-2.5', not a positive number*}

test design_file_missing {a design file that is not there fails and writes nothing} -body {
    set dir [scratch size_nofile]
    size_run $dir [file join $dir none.design]
} -match glob -result {1 {*cannot be read*} {}}

# targets against the locked rows, each just past its limit and at it

set choices [::dewmoc::size::read $design_file]
foreach {entry past at row} {
    ugf_target 2.999 3 unity_gain_frequency
    pm_target 54.99 55 phase_margin
    gain_target 69.99 70 dc_gain
    idd_target 250.01 250 supply_current
    offset_sigma_target 2.001 2 offset_sigma
} {
    test target_past_$entry "$entry of $past is laxer than row $row" -body {
        refusal {::dewmoc::size::targets [dict replace $choices $entry $past] $spec}
    } -match glob -result "*$entry of $past is laxer than * that row $row locks"

    test target_at_$entry "$entry of $at, the limit itself, is taken" -body {
        dict get [::dewmoc::size::targets [dict replace $choices $entry $at] $spec] $entry row
    } -result $row
}

# targets out of reach, at tt, which the mirror and the offset use, and one hot corner, so that the search stays short

test refused_ugf {30 MHz within the supply current target is refused with the best crossover, and nothing written} -body {
    set dir [scratch size_ugf]
    size_run $dir [edited_design $dir ugf_target {ugf_target 30}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {unity_gain_frequency: 30 MHz asked at the worst corner cannot be met within the supply current target of 200 uA; the best reached is [0-9.]+ MHz at (tt|ss_2v7_125)} {}$}

test refused_pm {89 degrees is refused with the best margin, and nothing written} -body {
    set dir [scratch size_pm]
    size_run $dir [edited_design $dir pm_target {pm_target 89}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {phase_margin: 89 deg asked at the worst corner cannot be met within the supply current target of 200 uA; the best reached is [0-9.]+ deg at (tt|ss_2v7_125)} {}$}

test refused_pm_far {120 degrees is refused with the best margin, and nothing written} -body {
    set dir [scratch size_pm_far]
    size_run $dir [edited_design $dir pm_target {pm_target 120}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {phase_margin: 120 deg asked at the worst corner cannot be met within the supply current target of 200 uA; the best reached is [0-9.]+ deg at (tt|ss_2v7_125)} {}$}

# start-up leg

proc leg {leak branch} {
    dict create corner ff_3v6_m40_rcslow currents [dict create leak $leak branch $branch]
}

test startup_leak_just_past {a leak of 1.01 percent of the core's current is refused} -body {
    refusal {::dewmoc::size::startup_check [leg 2.02e-8 2e-6]}
} -match glob -result {corner ff_3v6_m40_rcslow: the start-up leg leaks 0.0202 uA into pbias, 1.0 percent*}

test startup_leak_under {a leak of 0.99 percent passes} -body {
    refusal {::dewmoc::size::startup_check [leg 1.98e-8 2e-6]}
} -result {no refusal}

test startup_leak_garbled {a leak that is not a number does not pass} -body {
    catch {::dewmoc::size::startup_check [leg nan 2e-6]}
} -result 1

test startup_narrow_sense {XMS2 at 2 um cannot hold su in the tool's design at the fast cold corner} -body {
    set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp_tool.spice]]
    dict set design XMS2 w 2.0
    set evaluation [::dewmoc::circuit::evaluate $design [::dewmoc::spec::corner $spec ff_3v6_m40_rcslow]]
    refusal {::dewmoc::size::startup_check $evaluation}
} -match glob -result {*leaks * uA into pbias*widen startup_sense}

# merit and the binding target, each picking a worst in both orders

test merit_both_orders {the merit takes the least crossover and the greatest current, in both orders} -body {
    set slow {loop.ugf_mhz 3.3 op.idd_ua 90.0}
    set hungry {loop.ugf_mhz 4.0 op.idd_ua 120.0}
    list [::dewmoc::size::merit [dict create a $slow b $hungry] $spec] [::dewmoc::size::merit [dict create b $hungry a $slow] $spec]
} -result {{ugf_mhz 3.3 idd_ua 120.0 merit 275.0} {ugf_mhz 3.3 idd_ua 120.0 merit 275.0}}

test binding_both_orders {the target with the least room comes first, whichever order the targets are in} -body {
    set judged {worst {ugf_target 3.5 pm_target 60.6} where {ugf_target ss_2v7_125 pm_target ff_2v7_125}}
    set forward [dict create targets {ugf_target {value 3.3} pm_target {value 60}} judged $judged sigma 0.7]
    set backward [dict create targets {pm_target {value 60} ugf_target {value 3.3}} judged $judged sigma 0.7]
    list [lindex [::dewmoc::size::binding $forward] 0 1] [lindex [::dewmoc::size::binding $backward] 0 1]
} -result {pm_target pm_target}

# the committed sizes and netlist are what the generator writes from the committed design file

test generated_current {bin/dewmoc size rewrites designs/miller_opamp.sizes and netlist/miller_opamp_tool.spice unchanged} -body {
    set dir [scratch size_current]
    lassign [size_run $dir $design_file] status message written
    list $status $written \
        [expr {[slurp [file join $dir out.sizes]] eq [slurp [file join $::root designs miller_opamp.sizes]]}] \
        [expr {[slurp [file join $dir out.spice]] eq [slurp [file join $::root netlist miller_opamp_tool.spice]]}]
} -result {0 {out.sizes out.spice} 1 1}

cleanupTests
