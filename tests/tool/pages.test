source [file join [file dirname [info script]] common.tcl]

# signoff's spec/table.md as the pages read it, with rows of the locked specification
set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
set gain_about [dict get [::dewmoc::spec::row $spec loop.gain_db] about]
set margin_about [dict get [::dewmoc::spec::row $spec loop.pm_deg] about]
set heading "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"

proc signoff_table_file {name lines} {
    set path [file join [scratch pages_$name] table.md]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc refusal {path} {
    list [catch {::dewmoc::pages::signoff_table $path $::spec} message options] \
        [lrange [dict get $options -errorcode] 0 1] $message
}

set met "| $gain_about | at least 70 | 89.001 | dB | ff_2v7_125 | 89.001 | 92.341 | met on the schematic |"
set missed "| $margin_about | at least 55 | 54.2 | deg | ss_3v6_125_rcfast | 54.2 | 69.858 | missed on the layout |"

test pages_table_verbatim "worst, where and status come through as signoff wrote them, in its order" -body {
    set rows [::dewmoc::pages::signoff_table [signoff_table_file verbatim [list $heading $met $missed]] $spec]
    lmap row $rows {list [dict get $row name] [dict get $row figure] [dict get $row worst] [dict get $row where] \
        [dict get $row status]}
} -result {{dc_gain loop.gain_db 89.001 ff_2v7_125 {met on the schematic}} {phase_margin loop.pm_deg 54.2 ss_3v6_125_rcfast {missed on the layout}}}

test pages_table_other_order "the rows keep the table's order when it is the other way round" -body {
    set rows [::dewmoc::pages::signoff_table [signoff_table_file reversed [list $heading $missed $met]] $spec]
    lmap row $rows {dict get $row name}
} -result {phase_margin dc_gain}

test pages_table_rst "the rst table shows the status text unchanged, a missed row as well as a met one" -body {
    set text [::dewmoc::pages::signoff_rows [::dewmoc::pages::signoff_table \
        [signoff_table_file rst [list $heading $met $missed]] $spec]]
    list [regexp {dc_gain +at least 70 dB +89.001 dB +ff_2v7_125 +met on the schematic} $text] \
        [regexp {phase_margin +at least 55 deg +54.2 deg +ss_3v6_125_rcfast +missed on the layout} $text]
} -result {1 1}

test pages_table_not_measured "a row signoff did not measure keeps its empty worst and its status" -body {
    set text [::dewmoc::pages::signoff_rows [::dewmoc::pages::signoff_table \
        [signoff_table_file unmeasured [list $heading "| $gain_about | at least 70 |  | dB |  |  |  | not measured |"]] $spec]]
    regexp -line {^dc_gain +at least 70 dB +not measured$} $text
} -result 1

test pages_table_missing "a table that is not there is refused" -body {
    refusal [file join [scratch pages_missing] table.md]
} -match glob -result {1 {DEWMOC REFUSED} {*cannot be read}}

test pages_table_heading "a table under another heading is refused" -body {
    refusal [signoff_table_file heading [list [string map {Status Verdict} $heading] $met]]
} -match glob -result {1 {DEWMOC REFUSED} {*not the heading*}}

test pages_table_seven_cells "a line of seven cells is refused" -body {
    refusal [signoff_table_file seven [list $heading [string map {"| ff_2v7_125 " ""} $met]]]
} -match glob -result {1 {DEWMOC REFUSED} {*has 7 cells, not 8*}}

test pages_table_not_a_line "a line outside the table is refused" -body {
    refusal [signoff_table_file prose [list $heading $met "signoff sim: 2 rows"]]
} -match glob -result {1 {DEWMOC REFUSED} {*is no table line*}}

test pages_table_empty "a table with its heading alone is refused" -body {
    refusal [signoff_table_file empty [list $heading]]
} -match glob -result {1 {DEWMOC REFUSED} {*holds no row}}

test pages_table_twice "a row given twice is refused" -body {
    refusal [signoff_table_file twice [list $heading $met $met]]
} -match glob -result {1 {DEWMOC REFUSED} {*row dc_gain is given twice}}

test pages_table_unknown "a row the specification does not hold is refused" -body {
    refusal [signoff_table_file unknown [list $heading [string map [list $gain_about "gain of nokit"] $met]]]
} -match glob -result {1 {DEWMOC REFUSED} {*no row of the specification reads 'gain of nokit'}}

test pages_table_sampled "a row over mismatch samples is marked as such, a row at each corner is not" -body {
    foreach row [dict get $spec spec] {
        if {[dict exists $row samples]} {
            set sigma_about [dict get $row about]
        }
    }
    set rows [::dewmoc::pages::signoff_table [signoff_table_file sampled [list $heading $met \
        "| $sigma_about | at most 2 | 0.92764 | mV | tt, sigma of 30 samples | 0.92764 | 0.92764 | met on the schematic |"]] $spec]
    lmap row $rows {list [dict get $row name] [dict get $row sampled] [dict get $row where]}
} -result {{dc_gain 0 ff_2v7_125} {offset_sigma 1 {tt, sigma of 30 samples}}}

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
