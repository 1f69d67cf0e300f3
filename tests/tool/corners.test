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

cleanupTests
