source [file join [file dirname [info script]] common.tcl]

# the tool against signoff's op and loop benches on the schematic at every locked corner, for the signed-off
# netlist, the earlier hand-sized one and the tool's design at twice the crossover, where the margin error grows
set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]
set corners [lmap corner [::dewmoc::spec::corners $spec] {dict get $corner name}]
set netlists {signed netlist/miller_opamp.spice hand tests/cases/hand_design.spice fast tests/cases/fast_crossover.spice}

proc simulated {name netlist} {
    set dir [scratch corners_$name]
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim signoff/miller_opamp.toml op loop --corner [join $::corners ,] \
        --schematic --samples 0 -j 4 --out $dir -D schematic=$netlist 2>@1} log]
    cd $here
    set result [::dewmoc::proof::sim_figures $log {op loop} "signoff sim on $netlist"]
    foreach corner $::corners {
        foreach figure {op.idd_ua loop.gain_db loop.ugf_mhz loop.pm_deg} {
            if {![dict exists $result $corner $figure]} {
                error "signoff sim printed no $figure at $corner (status $status):\n$log"
            }
        }
    }
    return $result
}

foreach {name file} $netlists {
    set netlist [file join $::root $file]
    if {![file readable $netlist]} {
        test corner_netlist_$name "$file is there" -body {file readable $netlist} -result 1
        continue
    }
    set design [::dewmoc::circuit::read_netlist $netlist]
    set benches [simulated $name $netlist]

    foreach corner $corners {
        set tool [::dewmoc::report::figures [::dewmoc::circuit::evaluate $design [::dewmoc::spec::corner $spec $corner]]]
        set bench [dict get $benches $corner]

        test corner_idd_${name}_$corner "supply current at $corner within 10 percent of the op bench, $file" -body {
            list [expr {[relative [dict get $tool op.idd_ua] [dict get $bench op.idd_ua]] < 0.10}] \
                [dict get $tool op.idd_ua] [dict get $bench op.idd_ua]
        } -match glob -result {1 *}

        test corner_gain_${name}_$corner "dc gain at $corner within 1 dB of the loop bench, $file" -body {
            list [expr {abs([dict get $tool loop.gain_db] - [dict get $bench loop.gain_db]) < 1.0}] \
                [dict get $tool loop.gain_db] [dict get $bench loop.gain_db]
        } -match glob -result {1 *}

        test corner_ugf_${name}_$corner "unity-gain frequency at $corner within 10 percent of the loop bench, $file" -body {
            list [expr {[relative [dict get $tool loop.ugf_mhz] [dict get $bench loop.ugf_mhz]] < 0.10}] \
                [dict get $tool loop.ugf_mhz] [dict get $bench loop.ugf_mhz]
        } -match glob -result {1 *}

        test corner_margin_${name}_$corner "phase margin at $corner within 1 degree of the loop bench, $file" -body {
            list [expr {abs([dict get $tool loop.pm_deg] - [dict get $bench loop.pm_deg]) < 1.0}] \
                [dict get $tool loop.pm_deg] [dict get $bench loop.pm_deg]
        } -match glob -result {1 *}
    }
}

# bin/dewmoc corners up to its first bench: signoff sim is stubbed, so a test sees whether a bench was reached,
# with the limits and tables given in place of the project's own
proc corners_until_bench {name netlists {limits {}} {tables {}}} {
    set output [file join [scratch corners_$name] corner_table.rst]
    set ::benches_started {}
    set kept [list $::dewmoc::pages::limits $::dewmoc::tables::folder]
    rename ::dewmoc::pages::simulate ::dewmoc::pages::simulate_kept
    proc ::dewmoc::pages::simulate {dir args} {
        lappend ::benches_started $dir
        return -code error -errorcode {TEST BENCH} "a bench was reached"
    }
    if {$limits ne {}} {
        set ::dewmoc::pages::limits $limits
    }
    if {$tables ne {}} {
        set ::dewmoc::tables::folder $tables
    }
    set here [pwd]
    cd $::root
    catch {::dewmoc::pages::corners $netlists $output 1 "corners.test $name"} message options
    cd $here
    lassign $kept ::dewmoc::pages::limits ::dewmoc::tables::folder
    rename ::dewmoc::pages::simulate {}
    rename ::dewmoc::pages::simulate_kept ::dewmoc::pages::simulate
    list [lrange [dict get $options -errorcode] 0 1] $message [llength $::benches_started] [file exists $output]
}

set signed_netlist [file join $::root netlist miller_opamp.spice]

test corner_page_bench_reached "with its tables, limits and netlist the corner page reaches its first bench" -body {
    corners_until_bench reached [list $signed_netlist]
} -result {{TEST BENCH} {a bench was reached} 1 0}

test corner_page_no_tables "a tables folder that is not there is refused by name before any bench" -body {
    set tables [file join [scratch corners_tables_gone] tables]
    lassign [corners_until_bench no_tables [list $signed_netlist] {} $tables] code message benches page
    list $code [string equal $message "the device tables folder $tables is not there"] $benches $page
} -result {{DEWMOC REFUSED} 1 0 0}

test corner_page_table_missing "a tables folder without one corner's table is refused before any bench" -body {
    set tables [file join [scratch corners_partial_tables] tables]
    file mkdir [file join $tables sg13_hv_pmos]
    file link -symbolic [file join $tables sg13_hv_nmos] [file join $::root tables sg13_hv_nmos]
    foreach table [glob -directory [file join $::root tables sg13_hv_pmos] *.tsv.gz] {
        if {[file tail $table] ne "ss_125.tsv.gz"} {
            file link -symbolic [file join $tables sg13_hv_pmos [file tail $table]] $table
        }
    }
    corners_until_bench table_missing [list $signed_netlist] {} $tables
} -match glob -result {{DEWMOC REFUSED} {corner ss_2v7_125: no table */sg13_hv_pmos/ss_125.tsv.gz*} 0 0}

test corner_page_netlist_missing "a netlist that is not there is refused before any bench" -body {
    corners_until_bench netlist_missing [list [file join [scratch corners_netlist_gone] miller_opamp.spice]]
} -match glob -result {{DEWMOC REFUSED} {netlist */corners_netlist_gone/miller_opamp.spice cannot be read} 0 0}

test corner_page_netlist_unread "a netlist the tool cannot read, after one it can, is refused before any bench" -body {
    set garbled [variant_file [file join $::root tests cases hand_design.spice] corners_garbled_netlist {^XMN5 .*$} {}]
    corners_until_bench netlist_unread [list $signed_netlist $garbled]
} -match glob -result {{DEWMOC REFUSED} {netlist */corners_garbled_netlist/hand_design.spice lacks XMN5} 0 0}

test corner_page_unevaluated "a netlist the tool cannot evaluate at a corner is refused before any bench" -body {
    set short [variant_file $signed_netlist corners_short_netlist {^(XRB .* l=)107.3u} {\15u}]
    corners_until_bench unevaluated [list $short]
} -match glob -result {{DEWMOC REFUSED} {the tool cannot evaluate */corners_short_netlist/miller_opamp.spice at tt: bias core: *} 0 0}

test corner_page_no_sigma_row "limits without the offset row over mismatch samples are refused before any bench" -body {
    set limits [variant_file [file join $::root signoff miller_opamp.limits.toml] corners_limits_no_sigma_row {^samples = 30$} {}]
    corners_until_bench no_sigma_row [list $signed_netlist] $limits
} -match glob -result {{DEWMOC REFUSED} {* has no row of offset.vos_mv over mismatch samples} 0 0}

test corner_page_no_sigma_corner "limits without the tt corner are refused before any bench" -body {
    set limits [variant_file [file join $::root signoff miller_opamp.limits.toml] corners_limits_no_sigma_corner \
        {^name = "tt"$} {name = "typical"}]
    corners_until_bench no_sigma_corner [list $signed_netlist] $limits
} -match glob -result {{DEWMOC REFUSED} {* has no corner tt for the mismatch samples} 0 0}

cleanupTests
