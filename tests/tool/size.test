source [file join [file dirname [info script]] common.tcl]

set design_file [file join $::root designs miller_opamp.design]
set limits [file join $::root signoff miller_opamp.limits.toml]
set spec [::dewmoc::spec::load $limits]

# the committed design file with entries' lines replaced, or dropped where the line is empty
proc edited_design {dir args} {
    set lines {}
    set found {}
    foreach old [split [slurp $::design_file] \n] {
        set entry [lindex [regexp -inline {^\S+} $old] 0]
        if {[dict exists $args $entry]} {
            lappend found $entry
            if {[dict get $args $entry] ne {}} {
                lappend lines [dict get $args $entry]
            }
        } else {
            lappend lines $old
        }
    }
    foreach entry [dict keys $args] {
        if {$entry ni $found} {
            error "the committed design file has no $entry to edit"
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

# bin/dewmoc size into a scratch folder: exit status, its message and the files it left; later options take
# the place of earlier ones
proc size_run {dir design {spec {}} args} {
    set command [list [info nameofexecutable] [file join $::root bin dewmoc] size --design $design \
        --sizes [file join $dir out.sizes] --netlist [file join $dir out.spice] --xschem $dir]
    if {$spec ne {}} {
        lappend command --spec $spec
    }
    lappend command {*}$args
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec {*}$command 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    regsub {^dewmoc: } $message {} message
    list $status $message [lsort [glob -nocomplain -tails -directory $dir out.* miller_opamp.*]]
}

# design file

test design_reads {the committed design file reads, with every entry} -body {
    set choices [::dewmoc::size::read $design_file]
    list [dict size $choices] [dict get $choices startup_sense] [dict get $choices pm_target]
} -result {25 {8 1} 58}

test design_missing_entry {a design file without pair_gm_id fails and writes nothing} -body {
    set dir [scratch size_missing]
    size_run $dir [edited_design $dir pair_gm_id {}]
} -match glob -result {1 {design file */size_missing/edited.design has no pair_gm_id} {}}

test design_garbled_value {a word where a number belongs fails and writes nothing} -body {
    set dir [scratch size_garbled]
    size_run $dir [edited_design $dir pair_gm_id {pair_gm_id twelve}]
} -match glob -result {1 {design file */size_garbled/edited.design line 24: pair_gm_id has 'twelve', not a positive number} {}}

test design_unknown_entry {an entry the tool does not know is refused} -body {
    set dir [scratch size_unknown]
    refusal {::dewmoc::size::read [edited_design $dir pair_gm_id {pair_gmid 12}]}
} -match glob -result {design file */size_unknown/edited.design line 24: no entry is called pair_gmid}

test design_value_count {an entry with one value too many is refused} -body {
    set dir [scratch size_count]
    refusal {::dewmoc::size::read [edited_design $dir startup_sense {startup_sense 8 1 1}]}
} -match glob -result {design file */size_count/edited.design line 30: startup_sense takes 2 value(s), not 3}

test design_twice {an entry given twice is refused} -body {
    set dir [scratch size_twice]
    refusal {::dewmoc::size::read [edited_design $dir pm_target "pm_target 60\npm_target 62"]}
} -match glob -result {design file */size_twice/edited.design line 38: pm_target is given twice}

test design_not_whole {a fractional count of fingers is refused} -body {
    set dir [scratch size_fraction]
    refusal {::dewmoc::size::read [edited_design $dir core_fingers {core_fingers 2.5}]}
} -match glob -result {design file */size_fraction/edited.design: core_fingers is '2.5', not a whole number}

test design_negative {a negative length is refused} -body {
    set dir [scratch size_negative]
    refusal {::dewmoc::size::read [edited_design $dir pair_length {pair_length -2.5}]}
} -match glob -result {design file */size_negative/edited.design line 15: pair_length has '-2.5', not a positive number}

test design_units_min_over_max {a least second stage one unit over the largest is refused} -body {
    set dir [scratch size_units_over]
    refusal {::dewmoc::size::read [edited_design $dir second_units_min {second_units_min 41}]}
} -match glob -result {design file */size_units_over/edited.design: second_units_min of 41 is over the second_units_max of 40}

test design_units_min_at_max {a least second stage equal to the largest is taken} -body {
    set dir [scratch size_units_at]
    dict get [::dewmoc::size::read [edited_design $dir second_units_min {second_units_min 40}]] second_units_min
} -result 40

test design_units_min_fraction {a fractional least second stage is refused} -body {
    set dir [scratch size_units_fraction]
    refusal {::dewmoc::size::read [edited_design $dir second_units_min {second_units_min 20.5}]}
} -match glob -result {design file */size_units_fraction/edited.design: second_units_min is '20.5', not a whole number}

test design_file_missing {a design file that is not there fails and writes nothing} -body {
    set dir [scratch size_nofile]
    size_run $dir [file join $dir none.design]
} -match glob -result {1 {design file */size_nofile/none.design cannot be read} {}}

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

# the refusal of a search that chose nothing, on outcomes made up for it

proc outcome {tail second ugf pm gain idd {corner tt}} {
    set worst [dict create ugf_target $ugf pm_target $pm gain_target $gain idd_target $idd]
    set where [dict create ugf_target $corner pm_target $corner gain_target $corner idd_target $corner]
    dict create tail_units $tail second_units $second worst $worst where $where
}

# targets of their own, so that a new aim in the committed design file leaves these outcomes as they were made
set targets [::dewmoc::size::targets [dict replace $choices ugf_target 3.3 pm_target 62.5 gain_target 75 idd_target 200] $spec]

test refuse_gain_both_orders {a gain that no design meets is named with the higher of two gains, in both orders} -body {
    set low [outcome 2 40 3.4 70 74.0 150]
    set high [outcome 3 40 3.4 70 74.5 150 ss_2v7_125]
    list [refusal {::dewmoc::size::refuse_best $targets [list $low $high]}] \
        [refusal {::dewmoc::size::refuse_best $targets [list $high $low]}]
} -result [lrepeat 2 {dc_gain: 75 dB cannot be met by any design the search tried; the best reached is 74.5 dB at ss_2v7_125, with 3 tail and 40 second-stage units}]

test refuse_at_limits {figures at their targets are met, and a crossover just under its target is named} -body {
    refusal {::dewmoc::size::refuse_best $targets [list [outcome 4 40 3.299 62.5 75 200]]}
} -result {unity_gain_frequency: 3.3 MHz cannot be met by any design the search tried; the best reached is 3.299 MHz at tt, with 4 tail and 40 second-stage units}

test refuse_current_both_orders {a current that no design meets is named with the lower of two currents, in both orders} -body {
    set hungry [outcome 5 20 3.4 63 80 210]
    set lean [outcome 5 15 3.4 63 80 200.5 ff_2v7_125]
    list [refusal {::dewmoc::size::refuse_best $targets [list $hungry $lean]}] \
        [refusal {::dewmoc::size::refuse_best $targets [list $lean $hungry]}]
} -result [lrepeat 2 {supply_current: 200 uA cannot be met by any design the search tried; the best reached is 200.5 uA at ff_2v7_125, with 5 tail and 15 second-stage units}]

test refuse_loop_before_current {a gain no design meets is named before a current no design meets, which follows} -body {
    refusal {::dewmoc::size::refuse_best $targets [list [outcome 1 40 3.4 70 72 230] [outcome 2 40 3.4 70 71 220]]}
} -result {dc_gain: 75 dB cannot be met by any design the search tried; the best reached is 72 dB at tt, with 1 tail and 40 second-stage units; no design met supply_current (200 uA) either, the best being 220 uA at tt, with 2 tail and 40 second-stage units}

test refuse_loop_conflict {a gain met only where the crossover is missed is named with the crossover it conflicts with} -body {
    set slow [outcome 1 40 0.6 88 80 120]
    set fast [outcome 5 40 3.4 96 72 130 ss_2v7_125]
    set flat [outcome 6 40 3.4 96 71 131]
    list [refusal {::dewmoc::size::refuse_best $targets [list $slow $fast $flat]}] \
        [refusal {::dewmoc::size::refuse_best $targets [list $flat $fast $slow]}]
} -result [lrepeat 2 {dc_gain: 75 dB cannot be met together with unity_gain_frequency: designs the search tried met each, none met both; among the designs that met unity_gain_frequency and phase_margin the best reached is 72 dB at ss_2v7_125, with 5 tail and 40 second-stage units}]

test refuse_three_way {with every design missing two loop rows, the pool is the designs that miss two} -body {
    set a [outcome 1 40 3.0 63 72 120]
    set b [outcome 2 40 3.5 60 73 121 ff_2v7_125]
    set c [outcome 3 40 3.0 60 80 122]
    list [refusal {::dewmoc::size::refuse_best $targets [list $a $b $c]}] \
        [refusal {::dewmoc::size::refuse_best $targets [list $c $b $a]}]
} -result [lrepeat 2 {dc_gain: 75 dB cannot be met together with unity_gain_frequency and phase_margin: designs the search tried met each, none met all of them; among the designs that missed 2 targets each the best reached is 73 dB at ff_2v7_125, with 2 tail and 40 second-stage units}]

test refuse_current_conflict {a current met only where the margin is missed is named, with the least current of the designs that met the loop rows, in both orders} -body {
    set met [outcome 5 9 3.4 63 90 210]
    set wider [outcome 5 10 3.4 66 90 215]
    set leaner [outcome 5 8 3.4 58 90 190]
    list [refusal {::dewmoc::size::refuse_best $targets [list $wider $met $leaner]}] \
        [refusal {::dewmoc::size::refuse_best $targets [list $leaner $met $wider]}]
} -result [lrepeat 2 {supply_current: 200 uA cannot be met together with phase_margin: designs the search tried met each, none met both; among the designs that met unity_gain_frequency, phase_margin and dc_gain the best reached is 210 uA at tt, with 5 tail and 9 second-stage units}]

test refuse_unsolved {with no design solved the last candidate's reason is given} -body {
    list [refusal {::dewmoc::size::refuse_best $targets {}}] \
        [refusal {::dewmoc::size::refuse_best $targets [list [dict create tail_units 1 second_units 40 reason {corner tt: no single crossover}] \
            [dict create tail_units 2 second_units 40 reason {corner ss_2v7_125: no single crossover}]]}]
} -result {{no design of the search could be sized} {no design of the search could be sized; the last, with 2 tail and 40 second-stage units, was refused: corner ss_2v7_125: no single crossover}}

# searches that refuse, at tt, which the mirror and the offset use, and one hot corner, so that they stay short

test refused_ugf {30 MHz is refused with the best crossover, and nothing written} -body {
    # Cc stops at cc_min, 2.5 pF, and gm1 at 16 tail units, which puts the crossover near 9 MHz at ss_2v7_125
    set dir [scratch size_ugf]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} ugf_target {ugf_target 30}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {unity_gain_frequency: 30 MHz cannot be met by any design the search tried; the best reached is [0-9.]+ MHz at (tt|ss_2v7_125), with 16 tail and 40 second-stage units} {}$}

test refused_pm {89 degrees is refused with the best margin, and nothing written} -body {
    # a listed miss: the model takes 89 deg, reading the margin 1.4 to 2.6 deg above the loop bench
    # (signoff/pending); designs of 2 to 4 tail units pass 89 deg only with Cc at cc_min, short of the crossover
    set dir [scratch size_pm]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} pm_target {pm_target 89}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {phase_margin: 89 deg cannot be met together with unity_gain_frequency: designs the search tried met each, none met both; among the designs that met unity_gain_frequency and dc_gain the best reached is [0-9.]+ deg at (tt|ss_2v7_125), with [0-9]+ tail and [0-9]+ second-stage units} {}$}

test refused_pm_far {120 degrees is refused with the best margin, and nothing written} -body {
    # with the zero at zero_ratio 2 times gm1/Cc its lead at the crossover is about atan(1/2), 26.6 deg, over the
    # dominant pole's 90, and the best design reaches 102 deg
    set dir [scratch size_pm_far]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} pm_target {pm_target 120}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {phase_margin: 120 deg cannot be met by any design the search tried; the best reached is [0-9.]+ deg at (tt|ss_2v7_125), with [0-9]+ tail and 40 second-stage units} {}$}

test refused_gain {105 dB at 50 uA is refused on the gain, and then the current, though the crossover is met} -body {
    # the mirror is the only length the search changes; at one tail unit the offset target takes it to 30 um,
    # the tables' longest, and the gain peaks near 101 dB; the largest second stage alone draws 100 uA
    set dir [scratch size_gain]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} gain_target {gain_target 105} idd_target {idd_target 50}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {dc_gain: 105 dB cannot be met by any design the search tried; the best reached is [0-9.]+ dB at (tt|ss_2v7_125), with 1 tail and 40 second-stage units; no design met supply_current \(50 uA\) either, the best being [0-9.]+ uA at (tt|ss_2v7_125), with 1 tail and 40 second-stage units} {}$}

test refused_gain_crossover {95 dB is refused as a conflict with the crossover} -body {
    # only one tail unit, with its 30 um mirror, passes 95 dB, and one unit cannot reach 3.3 MHz with Cc at cc_min
    set dir [scratch size_gain_crossover]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} gain_target {gain_target 95}] [limits_at $dir {tt ss_2v7_125}]
} -match regexp -result {^1 {dc_gain: 95 dB cannot be met together with unity_gain_frequency: designs the search tried met each, none met both; among the designs that met unity_gain_frequency and phase_margin the best reached is [0-9.]+ dB at (tt|ss_2v7_125), with [0-9]+ tail and 40 second-stage units} {}$}

test refused_offset {0.3 mV of offset sigma is refused by every candidate, and the last one's refusal is given} -body {
    # at 16 tail units the mirror reaches 30 um, the tables' longest, and the pair and the mirror still give 0.331 mV
    set dir [scratch size_offset]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} offset_sigma_target {offset_sigma_target 0.3}] [limits_at $dir {tt}]
} -match regexp -result {^1 {no design of the search could be sized; the last, with 16 tail and 40 second-stage units, was refused: offset_sigma: the target of 0.3 mV is out of reach with a matched mirror; the best is [0-9.]+ mV with the mirror at l 30 um} {}$}

test refused_current {40 uA at tt is refused as a conflict with the margin} -body {
    # with 5 tail units the margin needs 9 second-stage units, 41.8 uA in all; 8 units draw 39.3 uA at 56.5 deg
    set dir [scratch size_idd]
    size_run $dir [edited_design $dir second_units_min {second_units_min 1} idd_target {idd_target 40}] [limits_at $dir {tt}]
} -match regexp -result {^1 {supply_current: 40 uA cannot be met together with phase_margin: designs the search tried met each, none met both; among the designs that met unity_gain_frequency, phase_margin and dc_gain the best reached is [0-9.]+ uA at tt, with [0-9]+ tail and [0-9]+ second-stage units} {}$}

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

test startup_leak_garbled {a leak that is not a number is refused as such} -body {
    refusal {::dewmoc::size::startup_check [leg nan 2e-6]}
} -result {corner ff_3v6_m40_rcslow: the start-up leg's leak is 'nan', not a number}

test startup_branch_garbled {a branch current that is not a number is refused as such} -body {
    refusal {::dewmoc::size::startup_check [leg 1e-9 twelve]}
} -result {corner ff_3v6_m40_rcslow: the core's branch current is 'twelve', not a number}

test startup_branch_zero {a branch current of zero is refused} -body {
    refusal {::dewmoc::size::startup_check [leg 0.0 0.0]}
} -result {corner ff_3v6_m40_rcslow: the core's branch current is 0.0 A, so the leak has nothing to be weighed against}

test startup_leak_missing {an evaluation without the leak is refused} -body {
    refusal {::dewmoc::size::startup_check [dict create corner tt currents {branch 2e-6}]}
} -result {corner tt: the evaluation gives no leak current, so the start-up leg cannot be checked}

test startup_narrow_sense {XMS2 at 2 um cannot hold su in the tool's design at the fast cold corner} -body {
    set design [::dewmoc::circuit::read_netlist [file join $::root netlist miller_opamp_tool.spice]]
    dict set design XMS2 w 2.0
    set evaluation [::dewmoc::circuit::evaluate $design [::dewmoc::spec::corner $spec ff_3v6_m40_rcslow]]
    refusal {::dewmoc::size::startup_check $evaluation}
} -match glob -result {*leaks * uA into pbias*widen startup_sense}

test startup_leak_message_units {the refusal gives the leak and the core's current in uA and the leak as a percentage} -body {
    refusal {::dewmoc::size::startup_check [leg 3.3e-8 2.5e-6]}
} -result {corner ff_3v6_m40_rcslow: the start-up leg leaks 0.033 uA into pbias, 1.3 percent of the core's 2.5 uA, because XMS2 cannot hold su against XMS3; widen startup_sense}

# inputs and outputs checked before the search, and both outputs replaced together

proc old_outputs {dir} {
    spill [file join $dir out.sizes] "old sizes\n"
    spill [file join $dir out.spice] "old netlist\n"
}

proc contents {dir} {
    lmap name [lsort [glob -nocomplain -tails -directory $dir *]] {
        list $name [expr {[file isfile [file join $dir $name]] ? [slurp [file join $dir $name]] : "folder"}]
    }
}

foreach {side option what} {sizes --sizes {sizes file} spice --netlist netlist} {
    test output_no_folder_$side "a $what in a missing folder is refused before the search, and the other file is kept" -body {
        set dir [scratch size_no_folder_$side]
        old_outputs $dir
        lassign [size_run $dir $design_file {} $option [file join $dir none out.$side]] status message
        list $status $message [contents $dir]
    } -match glob -result [list 1 "$what */size_no_folder_$side/none/out.$side cannot be written: there is no folder */size_no_folder_$side/none" \
        {{out.sizes {old sizes
}} {out.spice {old netlist
}}}]
}

test output_no_folder_xschem {a schematic folder that is not there is refused before the search, and the old files are kept} -body {
    set dir [scratch size_no_folder_xschem]
    old_outputs $dir
    lassign [size_run $dir $design_file {} --xschem [file join $dir none]] status message
    list $status $message [contents $dir]
} -match glob -result {1 {schematic */size_no_folder_xschem/none/miller_opamp.sch cannot be written: there is no folder */size_no_folder_xschem/none} {{out.sizes {old sizes
}} {out.spice {old netlist
}}}}

test output_is_folder {a sizes path that is a folder is refused, and the old netlist is kept} -body {
    set dir [scratch size_output_folder]
    old_outputs $dir
    file delete [file join $dir out.sizes]
    file mkdir [file join $dir out.sizes]
    lassign [size_run $dir $design_file] status message
    list $status $message [contents $dir]
} -match glob -result {1 {sizes file */size_output_folder/out.sizes is a folder} {{out.sizes folder} {out.spice {old netlist
}}}}

test output_folder_refuses {a folder that takes no new file, /proc for root as well, is refused} -body {
    set dir [scratch size_output_proc]
    lassign [size_run $dir $design_file {} --netlist /proc/out.spice] status message
    list $status $message [contents $dir]
} -match glob -result {1 {netlist /proc/out.spice cannot be written: folder /proc takes no new file (*)} {}}

test output_same_path {the sizes file and the netlist on one path are refused} -body {
    set dir [scratch size_output_same]
    lassign [size_run $dir $design_file {} --netlist [file join $dir out.sizes]] status message
    list $status $message [contents $dir]
} -match glob -result {1 {the sizes file and the netlist are both */size_output_same/out.sizes} {}}

test write_files_unopened {a second file that cannot be opened leaves the first unchanged and no temporary} -body {
    set dir [scratch size_write_unopened]
    old_outputs $dir
    set message [refusal {::dewmoc::size::write_files [list [file join $dir out.sizes] new [file join $dir none out.spice] new]}]
    list $message [contents $dir]
} -match glob -result {{*/size_write_unopened/none/out.spice cannot be written: no such file or directory} {{out.sizes {old sizes
}} {out.spice {old netlist
}}}}

test commit_puts_back {a rename that fails puts back the file already replaced and removes every temporary} -body {
    set dir [scratch size_commit]
    old_outputs $dir
    spill [file join $dir out.sizes.part] "new sizes\n"
    set staged [list [file join $dir out.sizes.part] [file join $dir out.sizes] [file join $dir none.part] [file join $dir out.spice]]
    set message [refusal {::dewmoc::size::commit $staged}]
    list $message [contents $dir]
} -match glob -result {{*/size_commit/out.spice cannot be replaced: no such file or directory} {{out.sizes {old sizes
}} {out.spice {old netlist
}}}}

test commit_replaces {both temporaries take the place of the old files, and nothing else is left} -body {
    set dir [scratch size_commit_done]
    old_outputs $dir
    ::dewmoc::size::write_files [list [file join $dir out.sizes] "new sizes" [file join $dir out.spice] "new netlist"]
    contents $dir
} -result {{out.sizes {new sizes
}} {out.spice {new netlist
}}}

test tables_folder_missing {a missing tables folder is named before the search, with no target or row} -body {
    set dir [scratch size_tables_missing]
    size_run $dir $design_file {} --tables [file join $dir tables]
} -match glob -result {1 {the device tables folder */size_tables_missing/tables is not there} {}}

test tables_file_missing {a tables folder without one table a corner needs is refused with the corner and the file} -body {
    set dir [scratch size_tables_partial]
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        file mkdir [file join $dir tables $device]
        foreach path [glob [file join $::root tables $device *.tsv.gz]] {
            if {$device ne "sg13_hv_pmos" || [file tail $path] ne "ss_125.tsv.gz"} {
                file link -symbolic [file join $dir tables $device [file tail $path]] $path
            }
        }
    }
    size_run $dir $design_file [limits_at $dir {tt ss_2v7_125}] --tables [file join $dir tables]
} -match glob -result {1 {corner ss_2v7_125: no table */size_tables_partial/tables/sg13_hv_pmos/ss_125.tsv.gz (*)} {}}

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

# Cc placement against crossovers made up for it, so that each edge of the window is met exactly

# place_cc with build and judge swapped for stand-ins: the design is its Cc, and each judgement hands out the
# next of the crossovers (the last one again once they run out); the Cc of each design judged is returned
proc placed_with {crossovers} {
    set ::placement [dict create crossovers $crossovers tried {}]
    rename ::dewmoc::size::build ::dewmoc::size::build_kept
    rename ::dewmoc::size::judge ::dewmoc::size::judge_kept
    proc ::dewmoc::size::build {choices spec tail_units second_units cc mirror} {
        return $cc
    }
    proc ::dewmoc::size::judge {design spec corners targets} {
        dict lappend ::placement tried $design
        set left [dict get $::placement crossovers]
        if {[llength $left] > 1} {
            dict set ::placement crossovers [lrange $left 1 end]
        }
        dict create worst [dict create ugf_target [lindex $left 0]] where [dict create ugf_target tt]
    }
    try {
        ::dewmoc::size::place_cc {cc_min 0.5 pair_gm_id 10 unit_current 5e-6} {} {} {ugf_target {value 3.3}} 4 40 {4 10 1}
    } finally {
        rename ::dewmoc::size::build {}
        rename ::dewmoc::size::judge {}
        rename ::dewmoc::size::build_kept ::dewmoc::size::build
        rename ::dewmoc::size::judge_kept ::dewmoc::size::judge
    }
    dict get $::placement tried
}

test place_cc_window_edges {a crossover at 3.3 MHz or at 1.01 times it is kept, one just past either edge takes another step} -body {
    set inside [expr {1.005 * 3.3}]
    lmap first [list 3.3 [expr {1.01 * 3.3}] [expr {1.0101 * 3.3}] [expr {0.9999 * 3.3}]] {
        llength [placed_with [list $first $inside]]
    }
} -result {1 1 2 2}

test place_cc_step_past_window {a crossover 1.01 percent high scales Cc by 1.0101 / 1.005 and keeps the next} -body {
    set tried [placed_with [list [expr {1.0101 * 3.3}] [expr {1.005 * 3.3}]]]
    list [llength $tried] [format %.9f [expr {[lindex $tried 1] / [lindex $tried 0]}]] [format %.9f [expr {1.0101 / 1.005}]]
} -result {2 1.005074627 1.005074627}

# the committed sizes, netlist, schematic and symbol are what the generator writes from the committed design file

# a view written beside a scratch sizes file, with the committed sizes file named in its place
proc as_committed {path} {
    set text [slurp $path]
    if {[regsub {from \S+/out\.sizes;} $text {from designs/miller_opamp.sizes;} text] != 1} {
        error "$path does not name its sizes file once"
    }
    return $text
}

test generated_current {bin/dewmoc size rewrites the committed sizes, netlist, schematic and symbol unchanged} -body {
    set dir [scratch size_current]
    lassign [size_run $dir $design_file] status message written
    list $status $written \
        [expr {[slurp [file join $dir out.sizes]] eq [slurp [file join $::root designs miller_opamp.sizes]]}] \
        [expr {[slurp [file join $dir out.spice]] eq [slurp [file join $::root netlist miller_opamp_tool.spice]]}] \
        [expr {[as_committed [file join $dir miller_opamp.sch]] eq [slurp [file join $::root xschem miller_opamp.sch]]}] \
        [expr {[as_committed [file join $dir miller_opamp.sym]] eq [slurp [file join $::root xschem miller_opamp.sym]]}]
} -result {0 {miller_opamp.sch miller_opamp.sym out.sizes out.spice} 1 1 1 1}

# the finger width that the kit's generator draws, in 10 nm steps
proc off_grid {path} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^device\s+(\S+)\s+sg13_hv_\S+\s+(\S+)\s+\S+\s+(\d+)$} $line -> name width fingers] && $fingers > 1} {
            set steps [expr {$width / $fingers / 0.01}]
            if {abs($steps - round($steps)) > 1e-6} {
                lappend found $name
            }
        }
    }
    return $found
}

test fingers_on_generator_grid {a design sized at tt has every finger of every multi-finger device on the 10 nm grid} -body {
    set dir [scratch size_grid]
    lassign [size_run $dir $design_file [limits_at $dir tt]] status message written
    set fingered [regexp -all -line {^device\s+\S+\s+sg13_hv_\S+\s+\S+\s+\S+\s+([2-9]|\d\d+)$} [slurp [file join $dir out.sizes]]]
    list $status [expr {$fingered >= 6}] [off_grid [file join $dir out.sizes]]
} -result {0 1 {}}

test off_grid_finds {a mirror of 13.38 um in 4 fingers is found off the grid, and 13.4 um is not} -body {
    set dir [scratch size_off_grid]
    set text [slurp [file join $::root designs miller_opamp.sizes]]
    set path [file join $dir off.sizes]
    spill $path [regsub -line {^(device XMN3\s+sg13_hv_nmos\s+)\S+} $text {\113.38}]
    set near [file join $dir on.sizes]
    spill $near [regsub -line {^(device XMN3\s+sg13_hv_nmos\s+)\S+} $text {\113.4}]
    list [off_grid $path] [off_grid $near]
} -result {XMN3 {}}

cleanupTests
