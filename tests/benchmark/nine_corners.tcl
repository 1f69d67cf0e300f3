set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require dewmoc
cd $root
set env(PDK) ihp-sg13g2

set netlist netlist/miller_opamp.spice
set wide 8
foreach {option value} $argv {
    switch -- $option {
        --jobs {
            set wide $value
        }
        --netlist {
            set netlist $value
        }
        default {
            puts stderr "usage: tclsh tests/benchmark/nine_corners.tcl ?--netlist FILE? ?--jobs N?"
            exit 2
        }
    }
}
if {![string is integer -strict $wide] || $wide < 2} {
    puts stderr "nine_corners: --jobs takes a whole number of at least 2, not '$wide'"
    exit 2
}

# figure, unit of its difference and whether the difference is relative
set figures {
    op.idd_ua    {% 1}
    loop.gain_db {dB 0}
    loop.ugf_mhz {% 1}
    loop.pm_deg  {deg 0}
}

proc evaluate_all {design corners} {
    set result [dict create]
    foreach corner $corners {
        dict set result [dict get $corner name] [::dewmoc::report::figures [::dewmoc::circuit::evaluate $design $corner]]
    }
    return $result
}

# wall time of one signoff sim process and the figures it printed
proc simulate {jobs names} {
    set dir [file join build benchmark nine_corners j$jobs]
    file delete -force $dir
    file mkdir [file dirname $dir]
    set command [list signoff sim signoff/miller_opamp.toml op loop --corner [join $names ,] --schematic \
        --samples 0 -j $jobs --out $dir -D schematic=[file normalize $::netlist]]
    set start [clock microseconds]
    set status [catch {exec {*}$command 2>@1} text options]
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    # a missed row ends signoff sim with status 1, which leaves the timing and the figures good
    if {$status && ([lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
                    || [lindex [dict get $options -errorcode] 2] != 1)} {
        error "[join $command] failed:\n$text"
    }
    set result [::dewmoc::proof::sim_figures $text {op loop} "signoff sim -j $jobs"]
    foreach corner $names {
        foreach figure [dict keys $::figures] {
            if {![dict exists $result $corner $figure]} {
                error "signoff sim -j $jobs printed no $figure at $corner:\n$text"
            }
        }
    }
    list $seconds $result
}

set spec [::dewmoc::spec::load signoff/miller_opamp.limits.toml]
set corners [::dewmoc::spec::corners $spec]
set names [lmap corner $corners {dict get $corner name}]
set design [::dewmoc::circuit::read_netlist $netlist]

# tool; an untimed first pass reads the device tables, the kit's rules and the passive models
evaluate_all $design $corners
set start [clock microseconds]
set tool [evaluate_all $design $corners]
set tool_seconds [expr {([clock microseconds] - $start) / 1e6}]

# simulator, one job and many
lassign [simulate 1 $names] single bench
lassign [simulate $wide $names] parallel wide_bench
foreach name $names {
    foreach figure [dict keys $figures] {
        if {[dict get $wide_bench $name $figure] != [dict get $bench $name $figure]} {
            error "signoff sim printed $figure at $name as [dict get $wide_bench $name $figure] at -j $wide and as [dict get $bench $name $figure] at -j 1"
        }
    }
}

puts "$netlist at [llength $names] corners"
puts [format "tool: %.3f s for one evaluation of the %d corners alone, the tables, kit rules and passive models read by an untimed first pass" $tool_seconds [llength $names]]
puts [format "sim -j 1: %.3f s wall time of signoff sim --schematic --samples 0 of op and loop" $single]
puts [format "sim -j %d: %.3f s wall time of the same run" $wide $parallel]

# worst disagreement of the tool with the -j 1 run
foreach {figure how} $figures {
    lassign $how unit relative
    set worst {}
    set absent {}
    foreach name $names {
        if {![dict exists $tool $name $figure]} {
            lappend absent $name
            continue
        }
        set predicted [dict get $tool $name $figure]
        set measured [dict get $bench $name $figure]
        set difference [expr {$relative ? 100 * ($predicted - $measured) / abs($measured) : $predicted - $measured}]
        if {$worst eq {} || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference $name $predicted $measured]
        }
    }
    if {$worst eq {}} {
        set line "$figure: the tool gives no figure at any corner"
    } else {
        lassign $worst difference name predicted measured
        set line [format "%s: worst difference %+.3g %s at %s, tool %.5g against sim %.5g" $figure $difference $unit \
            $name $predicted $measured]
    }
    if {$absent ne {} && $worst ne {}} {
        append line "; the tool gives none at [join $absent {, }]"
    }
    puts $line
}

puts [format "ratio tool/sim at -j %d = %.3g" $wide [expr {$tool_seconds / $parallel}]]
puts [format "ratio tool/sim = %.3g" [expr {$tool_seconds / $single}]]
