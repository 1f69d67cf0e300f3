source [file join [file dirname [info script]] common.tcl]

# signoff's spec/table.md as the pages read it, with rows of the locked specification, in a run folder whose
# bench folders say which rows the table must hold
set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
set gain_about [dict get [::dewmoc::spec::row $spec loop.gain_db] about]
set crossover_about [dict get [::dewmoc::spec::row $spec loop.ugf_mhz] about]
set margin_about [dict get [::dewmoc::spec::row $spec loop.pm_deg] about]
set heading "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"
set fixture [file join $::root tests fixtures signoff_sim]

# a table in a run folder of its own, with a folder for each bench run such as loop/tt
proc signoff_table_file {name lines {runs loop/tt}} {
    set dir [file join [scratch pages_$name] spec]
    foreach run $runs {
        file mkdir [file join $dir $run]
    }
    set path [file join $dir table.md]
    spill $path [join $lines \n]\n
    return $path
}

# a copy of one of the fixture's runs, its table replaced by a case file or changed by a string map
proc fixture_run {name run {table {}} {map {}}} {
    set dir [file join [scratch pages_$name] $run]
    file copy [file join $::fixture $run] $dir
    set path [file join $dir spec table.md]
    if {$table ne {}} {
        file copy -force [file join $::root tests cases $table] $path
    }
    if {$map ne {}} {
        set text [slurp $path]
        set changed [string map $map $text]
        if {$changed eq $text} {
            error "the map $map changes nothing in $path"
        }
        spill $path $changed
    }
    return $path
}

proc refusal {path} {
    list [catch {::dewmoc::pages::signoff_table $path $::spec} message options] \
        [lrange [dict get $options -errorcode] 0 1] $message
}

set met "| $gain_about | at least 70 | 89.001 | dB | ff_2v7_125 | 89.001 | 92.341 | met on the schematic |"
set crossover "| $crossover_about | at least 3 | 3.2706 | MHz | ss_2v7_125 | 3.2706 | 5.7488 | met on the schematic |"
set missed "| $margin_about | at least 55 | 54.2 | deg | ss_3v6_125_rcfast | 54.2 | 69.858 | missed on the layout |"

test pages_table_verbatim "worst, where and status come through as signoff wrote them, in its order" -body {
    set rows [::dewmoc::pages::signoff_table [signoff_table_file verbatim [list $heading $met $crossover $missed]] $spec]
    lmap row $rows {list [dict get $row name] [dict get $row figure] [dict get $row worst] [dict get $row where] \
        [dict get $row status]}
} -result {{dc_gain loop.gain_db 89.001 ff_2v7_125 {met on the schematic}} {unity_gain_frequency loop.ugf_mhz 3.2706 ss_2v7_125 {met on the schematic}} {phase_margin loop.pm_deg 54.2 ss_3v6_125_rcfast {missed on the layout}}}

test pages_table_other_order "the rows keep the table's order when it is the other way round" -body {
    set rows [::dewmoc::pages::signoff_table [signoff_table_file reversed [list $heading $missed $crossover $met]] $spec]
    lmap row $rows {dict get $row name}
} -result {phase_margin unity_gain_frequency dc_gain}

test pages_table_rst "the rst table shows the status text unchanged, a missed row as well as a met one" -body {
    set text [::dewmoc::pages::signoff_rows [::dewmoc::pages::signoff_table \
        [signoff_table_file rst [list $heading $met $crossover $missed]] $spec]]
    list [regexp {dc_gain +at least 70 dB +89.001 dB +ff_2v7_125 +met on the schematic} $text] \
        [regexp {phase_margin +at least 55 deg +54.2 deg +ss_3v6_125_rcfast +missed on the layout} $text]
} -result {1 1}

test pages_table_not_measured "a row signoff did not measure keeps its empty worst and its status" -body {
    set text [::dewmoc::pages::signoff_rows [::dewmoc::pages::signoff_table [signoff_table_file unmeasured \
        [list $heading "| $gain_about | at least 70 |  | dB |  |  |  | not measured |" $crossover $missed]] $spec]]
    regexp -line {^dc_gain +at least 70 dB +not measured$} $text
} -result 1

test pages_table_missing "a table that is not there is refused" -body {
    refusal [file join [scratch pages_missing] table.md]
} -match glob -result {1 {DEWMOC REFUSED} {*cannot be read}}

test pages_table_heading "a table under another heading is refused" -body {
    refusal [signoff_table_file heading [list [string map {Status Verdict} $heading] $met $crossover $missed]]
} -match glob -result {1 {DEWMOC REFUSED} {*not the heading*}}

test pages_table_seven_cells "a line of seven cells is refused" -body {
    refusal [signoff_table_file seven [list $heading [string map {"| ff_2v7_125 " ""} $met] $crossover $missed]]
} -match glob -result {1 {DEWMOC REFUSED} {*has 7 cells, not 8*}}

test pages_table_not_a_line "a line outside the table is refused" -body {
    refusal [signoff_table_file prose [list $heading $met $crossover $missed "signoff sim: 3 rows"]]
} -match glob -result {1 {DEWMOC REFUSED} {*line 6 is no table line*}}

test pages_table_empty "a table with its heading alone is refused" -body {
    refusal [signoff_table_file empty [list $heading]]
} -match glob -result {1 {DEWMOC REFUSED} {*holds no row}}

test pages_table_twice "a row given twice is refused" -body {
    refusal [signoff_table_file twice [list $heading $met $met $crossover $missed]]
} -match glob -result {1 {DEWMOC REFUSED} {*row dc_gain is given twice}}

test pages_table_unknown "a row the specification does not hold is refused" -body {
    refusal [signoff_table_file unknown [list $heading [string map [list $gain_about "gain of nokit"] $met] $crossover $missed]]
} -match glob -result {1 {DEWMOC REFUSED} {*no row of the specification reads 'gain of nokit'}}

# the fixture's two runs: four benches at two corners, and the offset bench over three mismatch samples
test pages_table_fixture "signoff's own table of four benches reads in full, in its order" -body {
    lmap row [::dewmoc::pages::signoff_table [file join $fixture corners spec table.md] $spec] {
        list [dict get $row name] [dict get $row worst] [dict get $row sampled]
    }
} -result {{dc_gain 90.224 0} {unity_gain_frequency 3.2706 0} {phase_margin 77.262 0} {supply_current 74.139 0} {psrr_10k 96.322 0} {psrr_vss_10k 50.703 0} {systematic_offset 0.025489 0}}

test pages_table_sampled "a row over mismatch samples is marked as such, a row at each corner is not" -body {
    set rows [::dewmoc::pages::signoff_table [file join $fixture sigma spec table.md] $spec]
    lmap row $rows {list [dict get $row name] [dict get $row sampled] [dict get $row where]}
} -result {{offset_sigma 1 {tt, sigma of 3 samples}} {systematic_offset 0 tt}}

test pages_table_cut_case "the cut case is the fixture's table up to its third row" -body {
    set first_five [join [lrange [split [slurp [file join $fixture corners spec table.md]] \n] 0 4] \n]
    string equal [slurp [file join $::root tests cases signoff_table_cut.md]] $first_five\n
} -result 1

test pages_table_cut "a table cut after its third row is refused with the rows it lacks" -body {
    refusal [fixture_run cut corners signoff_table_cut.md]
} -match glob -result {1 {DEWMOC REFUSED} {*/pages_cut/corners/spec/table.md lacks rows of the benches run beside it: supply_current (op), psrr_10k (psrr), psrr_vss_10k (psrr), systematic_offset (offset)}}

test pages_table_garbled_case "the garbled case is the fixture's table with one figure changed" -body {
    set fixture_lines [split [slurp [file join $fixture corners spec table.md]] \n]
    set case_lines [split [slurp [file join $::root tests cases signoff_table_garbled.md]] \n]
    set differing {}
    foreach fixture_line $fixture_lines case_line $case_lines {
        if {$fixture_line ne $case_line} {
            lappend differing [regsub {\| 77\.262 \|} $fixture_line {| 77,262 |}] $case_line
        }
    }
    list [llength $differing] [string equal {*}$differing]
} -result {2 1}

test pages_table_garbled "a row with a garbled figure is refused, naming the file, the line and the row" -body {
    refusal [fixture_run garbled corners signoff_table_garbled.md]
} -match glob -result {1 {DEWMOC REFUSED} {*/pages_garbled/corners/spec/table.md line 5: row phase_margin has the worst figure '77,262', not a number}}

test pages_table_garbled_least "a garbled least figure is refused" -body {
    refusal [fixture_run garbled_least corners {} {"| 70.086 |" "| 70.O86 |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 6: row supply_current has the least figure '70.O86', not a number}}

test pages_table_sampled_cut "a sampled run's table without its sampled row is refused" -body {
    set path [fixture_run sampled_cut sigma]
    set lines [split [slurp $path] \n]
    spill $path [join [lreplace $lines 2 2] \n]
    refusal $path
} -match glob -result {1 {DEWMOC REFUSED} {*lacks rows of the benches run beside it: offset_sigma (offset)}}

test pages_table_sampled_unrun "a sampled row in a run without samples is refused" -body {
    set path [fixture_run sampled_unrun corners]
    set sigma_line [lindex [split [slurp [file join $fixture sigma spec table.md]] \n] 2]
    spill $path [slurp $path]$sigma_line\n
    refusal $path
} -match glob -result {1 {DEWMOC REFUSED} {*line 10: row offset_sigma needs a run of the offset bench over mismatch samples, and none is beside the table}}

test pages_table_bench_unrun "a row of a bench that did not run is refused" -body {
    set path [fixture_run bench_unrun corners]
    file delete -force [file join [file dirname $path] psrr]
    refusal $path
} -match glob -result {1 {DEWMOC REFUSED} {*line 7: row psrr_10k needs a run of the psrr bench at a corner, and none is beside the table}}

test pages_table_no_runs "a table with no bench run beside it is refused" -body {
    set path [file join [scratch pages_no_runs] table.md]
    file copy [file join $fixture corners spec table.md] $path
    refusal $path
} -match glob -result {1 {DEWMOC REFUSED} {*has no bench run beside it*}}

test pages_table_limit "a limit other than the specification's is refused" -body {
    refusal [fixture_run limit corners {} {"| at least 70 |" "| at least 71 |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 3: row dc_gain has the limit 'at least 71', not the specification's min 70}}

test pages_table_limit_one_side "a two-sided limit given one side is refused" -body {
    refusal [fixture_run limit_one_side corners {} {"| at least -0.5, at most 0.5 |" "| at most 0.5 |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 9: row systematic_offset has the limit 'at most 0.5', not the specification's min -0.5, max 0.5}}

test pages_table_limit_unread "a limit that does not read as a bound is refused" -body {
    refusal [fixture_run limit_unread corners {} {"| at least 3 |" "| at lest 3 |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 4: row unity_gain_frequency has the limit 'at lest 3', which does not read*}}

test pages_table_unit "a unit other than the specification's is refused" -body {
    refusal [fixture_run unit corners {} {"| 74.139 | uA |" "| 74.139 | mA |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 6: row supply_current has the unit 'mA', not the specification's 'uA'}}

test pages_table_status "a status other than met, missed or not measured is refused" -body {
    refusal [fixture_run status corners {} {"| 53.228 | missed on the schematic (stretch) |" "| 53.228 | waived |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 8: row psrr_vss_10k has the status 'waived', not met*}}

test pages_table_measured_empty "a met row with no worst figure is refused" -body {
    refusal [fixture_run measured_empty corners {} {"| at least 55 | 96.322 |" "| at least 55 |  |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 7: row psrr_10k has the worst figure '', not a number}}

test pages_table_measured_nowhere "a met row with no corner is refused" -body {
    refusal [fixture_run measured_nowhere corners {} {"| dB | ss_2v7_125 | 90.224 |" "| dB |  | 90.224 |"}]
} -match glob -result {1 {DEWMOC REFUSED} {*line 3: row dc_gain is met on the schematic with no corner where it fell}}

test pages_table_unmeasured_figure "a row not measured that still holds a figure is refused" -body {
    refusal [signoff_table_file unmeasured_figure \
        [list $heading "| $gain_about | at least 70 | 89.001 | dB |  |  |  | not measured |" $crossover $missed]]
} -match glob -result {1 {DEWMOC REFUSED} {*line 3: row dc_gain is not measured, yet its worst cell holds '89.001'}}

test pages_table_cells "an rst table refuses a row with a cell too many" -body {
    list [catch {::dewmoc::pages::table {.. {a b}} {{1 2} {1 2 3}}} message] $message
} -match glob -result {1 {a table row has 3 cells for 2 columns*}}

# tables drawn by hand, with headings that span columns
test pages_table_heading_widens_last_column "a heading wider than its two columns and the gap between them widens the last" -body {
    ::dewmoc::pages::table {{range high V} {tool bench}} {{1.2 1.5}}
} -result {====  ======
range high V
------------
tool  bench
====  ======
1.2   1.5
====  ======}

test pages_table_second_group_widens "the span of a group after the first counts only its own gaps" -body {
    ::dewmoc::pages::table {.. corner {range high V} {tool bench}} {{tt 1.2 1.5}}
} -result {======  ====  ======
..      range high V
------  ------------
corner  tool  bench
======  ====  ======
tt      1.2   1.5
======  ====  ======}

test pages_table_groups_keep_their_columns "each heading spans its own sub-headings, and the next group starts after them" -body {
    ::dewmoc::pages::table {.. corner {gain dB} {tool bench} {pm deg} {tool bench}} {{tt 91.45 91.20 77.15 77.26}}
} -result {======  =====  =====  =====  =====
..      gain dB       pm deg
------  ------------  ------------
corner  tool   bench  tool   bench
======  =====  =====  =====  =====
tt      91.45  91.20  77.15  77.26
======  =====  =====  =====  =====}

cleanupTests
