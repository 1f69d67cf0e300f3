lappend auto_path .
package require dewmoc
source [file join [file dirname [info script]] rst_table.tcl]

set env(PDK) ihp-sg13g2
set config signoff/miller_opamp.toml
set limits signoff/miller_opamp.limits.toml
set benches {op loop offset psrr startup cmrr}
set jobs 4
set folder build/corner_table

# figure, heading, format and how the tool's figure stands beside the bench's
set columns {
    op.idd_ua          {idd uA}        %.1f  {compared relative 0.10 %+.1f}
    loop.gain_db       {gain dB}       %.2f  {compared absolute 1.0 %+.2f}
    loop.ugf_mhz       {ugf MHz}       %.3f  {compared relative 0.10 %+.1f}
    loop.pm_deg        {pm deg}        %.2f  {compared absolute 1.0 %+.2f}
    psrr.psrr_10k_db   {psrr 10k dB}   %.1f  bench
    startup.started    start_up        %g    bench
    offset.vos_mv      {vos mV}        %.3f  paired
    cmrr.cmrr_db       {cmrr 1k dB}    %.1f  paired
    cmrr.range_low_v   {range low V}   %.3f  paired
    cmrr.range_high_v  {range high V}  %.3f  paired
}

proc stop {message} {
    puts stderr "corner_table: $message"
    exit 1
}

proc finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc commit {} {
    set head [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain] ne {}} {
        append head +changes
    }
    return $head
}

# one signoff sim run in a fresh folder, its printout kept beside it as DIR.out
proc simulate {dir netlist corners samples benches} {
    file delete -force $dir $dir.out
    file mkdir [file dirname $dir]
    set command [list signoff sim $::config {*}$benches --corner [join $corners ,] --schematic \
        --samples $samples -j $::jobs --out $dir -D schematic=[file normalize $netlist]]
    set status [catch {exec {*}$command 2>@1} text options]
    write_file $dir.out $text\n
    # a missed row ends signoff sim with status 1; the table shows it, so only other failures stop here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            stop "[join $command] failed, see $dir.out:\n$text"
        }
    }
    return $text
}

# the figures signoff sim printed for the benches, by corner and bench.name
proc printed_figures {text benches} {
    if {[catch {::dewmoc::proof::sim_figures $text $benches "signoff sim"} result options]} {
        stop [::dewmoc::report::refusal $result $options]
    }
    return $result
}

# the bench's last word on a run, to say why a figure is missing
proc bench_reason {dir bench corner} {
    set log [file join $dir spec $bench $corner run.log]
    if {![file readable $log]} {
        return "$log was not written"
    }
    set said [lsearch -all -inline -regexp [split [read_file $log] \n] "^$bench: "]
    if {$said eq {}} {
        return "see $log"
    }
    return "[lindex $said end] (see $log)"
}

# the sigma of the mismatch samples' values, recomputed from their logs as the row takes it
proc sample_sigma {dir text row corner} {
    set name [lindex [split [dict get $row figure] .] 1]
    set bench [lindex [split [dict get $row figure] .] 0]
    set values {}
    foreach log [lsort [glob -nocomplain -directory [file join $dir spec $bench] -- ${corner}_sample_*/run.log]] {
        set found [regexp -all -line -inline "^$name = (\\S+)\$" [read_file $log]]
        set numbers [lsort -unique [lmap {line value} $found {set value}]]
        if {[llength $numbers] != 1 || ![finite [lindex $numbers 0]]} {
            stop "$log holds [llength $numbers] distinct values of $name, not one finite number"
        }
        lappend values [lindex $numbers 0]
    }
    set count [dict get $row samples]
    if {[llength $values] != $count} {
        stop "[llength $values] mismatch samples of $name under [file join $dir spec $bench], not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    set pattern "^row [dict get $row name], \[^:\]*: (\\S+) .*sigma of (\\d+) samples\$"
    if {![regexp -line $pattern $text -> printed printed_count]} {
        stop "signoff sim printed no line for the row [dict get $row name]"
    }
    if {![finite $printed] || $printed_count != $count || abs($sigma - $printed) > 1e-6 * abs($printed)} {
        stop "the sigma of $count samples is $sigma, and signoff sim printed $printed over $printed_count samples"
    }
    dict create sigma $sigma printed $printed count $count
}

# the limit rows of a figure at each corner, the mismatch rows aside
proc corner_rows {spec figure} {
    set found {}
    foreach row [dict get $spec spec] {
        if {[dict get $row figure] eq $figure && ![dict exists $row samples]} {
            lappend found $row
        }
    }
    if {$found eq {}} {
        stop "$::limits has no row for $figure"
    }
    return $found
}

# a bench figure with ! where it misses a binding row and ~ where it misses a stretch row only
proc judged {value format rows} {
    set mark {}
    foreach row $rows {
        if {![::dewmoc::spec::meets $row $value]} {
            if {[dict exists $row stretch] && [dict get $row stretch]} {
                if {$mark eq {}} {
                    set mark " ~"
                }
            } else {
                set mark " !"
            }
        }
    }
    return [format $format $value]$mark
}

proc tool_figures {netlist spec} {
    set result [dict create]
    set refusals {}
    if {[catch {::dewmoc::circuit::read_netlist $netlist} design options]} {
        lappend refusals "the netlist: [::dewmoc::report::refusal $design $options]"
        return [list $result $refusals]
    }
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        if {[catch {::dewmoc::circuit::evaluate $design $corner} evaluation options]} {
            lappend refusals "at $name: [::dewmoc::report::refusal $evaluation $options]"
            continue
        }
        set figures [::dewmoc::report::figures $evaluation]
        if {[catch {::dewmoc::circuit::input_range $design $corner} range options]} {
            lappend refusals "the input range at $name: [::dewmoc::report::refusal $range $options]"
            set range [dict create refused 1]
        }
        foreach side {low high} {
            if {[dict exists $range $side]} {
                dict set figures cmrr.range_${side}_v [dict get $range $side]
                if {[dict get $range ${side}_cause] eq "tables"} {
                    dict set figures cmrr.range_${side}_v [expr {$side eq "low" ? "<" : ">"}][format %.3f [dict get $range $side]]
                }
            } elseif {$range eq {}} {
                dict set figures cmrr.range_${side}_v none
            }
        }
        if {$name eq "tt"} {
            dict set figures offset.sigma_mv [expr {[::dewmoc::size::offset_sigma $design $evaluation] * 1e3}]
        }
        dict set result $name $figures
    }
    list $result $refusals
}

# the table and the sigma line of one netlist
proc netlist_text {netlist spec tool refusals bench sigma sigma_row sigma_corner run declined} {
    set groups [list .. corner]
    foreach {figure heading format kind} $::columns {
        switch -- [lindex $kind 0] {
            compared {
                set unit [expr {[lindex $kind 1] eq "relative" ? "diff %" : "diff"}]
                lappend groups $heading [list tool bench $unit]
            }
            bench {
                lappend groups $heading bench
            }
            paired {
                lappend groups $heading {tool bench}
            }
        }
    }

    set rows {}
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        set row [list $name]
        foreach {figure heading format kind} $::columns {
            if {[dict exists $bench $name $figure]} {
                set measured [dict get $bench $name $figure]
                set shown [judged $measured $format [corner_rows $spec $figure]]
            } else {
                set shown "none ~"
            }
            set predicted n/a
            if {[dict exists $tool $name $figure]} {
                set predicted [dict get $tool $name $figure]
            }
            switch -- [lindex $kind 0] {
                compared {
                    lassign $kind - measure bound difference_format
                    if {$predicted eq "n/a"} {
                        lappend row n/a $shown n/a
                        continue
                    }
                    set difference [expr {$predicted - $measured}]
                    if {$measure eq "relative"} {
                        set difference [expr {$difference / abs($measured)}]
                    }
                    set text [format $difference_format [expr {$measure eq "relative" ? 100 * $difference : $difference}]]
                    if {!(abs($difference) < $bound)} {
                        append text " *"
                    }
                    lappend row [format $format $predicted] $shown $text
                }
                bench {
                    lappend row $shown
                }
                paired {
                    if {[string is double -strict $predicted]} {
                        set predicted [format $format $predicted]
                    }
                    lappend row $predicted $shown
                }
            }
        }
        lappend rows $row
    }

    set lines [list "``$netlist``, with the bench runs in ``$run``:" "" [table $groups $rows] ""]
    set predicted n/a
    if {[dict exists $tool $sigma_corner offset.sigma_mv]} {
        set predicted [format "%.3f mV" [dict get $tool $sigma_corner offset.sigma_mv]]
    }
    set measured [format "%.3f mV" [dict get $sigma sigma]]
    if {![::dewmoc::spec::meets $sigma_row [dict get $sigma sigma]]} {
        append measured " !"
    }
    lappend lines "Offset sigma at $sigma_corner over [dict get $sigma count] mismatch samples: tool $predicted, bench $measured\
        against [::dewmoc::report::limit_text $sigma_row] [dict get $sigma_row unit]\
        (signoff sim printed [dict get $sigma printed] mV for the row [dict get $sigma_row name])."
    dict for {where reason} $declined {
        lappend lines "" "The input range is shown as none for the $where: $reason."
    }
    foreach refusal $refusals {
        lappend lines "" "The tool refused $refusal."
    }
    join $lines \n
}

if {![file exists $config]} {
    stop "run it from the repository's root, where $config is"
}
if {[llength $argv] == 0} {
    stop "usage: tclsh doc/corner_table.tcl ?NETLIST ...? OUTPUT.rst"
}
set output [lindex $argv end]
set netlists [lrange $argv 0 end-1]
if {$netlists eq {}} {
    set netlists netlist/miller_opamp.spice
}
# the output is the last argument, so a lone netlist would be overwritten
if {[file extension $output] ne ".rst"} {
    stop "the output $output does not end in .rst"
}
set names [lmap netlist $netlists {file rootname [file tail $netlist]}]
if {[llength [lsort -unique $names]] != [llength $names]} {
    stop "two netlists share a name, and each gets its folder by name under $folder"
}
foreach netlist $netlists {
    if {![file readable $netlist]} {
        stop "netlist $netlist cannot be read"
    }
}

if {[catch {::dewmoc::spec::load $limits} spec options]} {
    stop [::dewmoc::report::refusal $spec $options]
}
set corners [lmap corner [::dewmoc::spec::corners $spec] {dict get $corner name}]
set sigma_row {}
foreach row [dict get $spec spec] {
    if {[dict get $row figure] eq "offset.vos_mv" && [dict exists $row samples]} {
        set sigma_row $row
    }
}
if {$sigma_row eq {} || ![dict exists $sigma_row statistic] || [dict get $sigma_row statistic] ne "sigma"} {
    stop "$limits has no sigma row of offset.vos_mv over mismatch samples"
}
set sigma_corner tt
if {$sigma_corner ni $corners} {
    stop "$limits has no corner $sigma_corner for the mismatch samples"
}

set sections {}
foreach netlist $netlists name $names {
    set run [file join $folder $name]
    set text [simulate [file join $run corners] $netlist $corners 0 $benches]
    set bench [printed_figures $text $benches]
    set missing {}
    set declined {}
    foreach corner $corners {
        foreach {figure heading format kind} $columns {
            if {![dict exists $bench $corner $figure]} {
                lassign [split $figure .] bench_name
                set reason [bench_reason [file join $run corners] $bench_name $corner]
                # the cmrr bench gives no range where the gain error at vcm is already past its bound
                if {$figure in {cmrr.range_low_v cmrr.range_high_v}} {
                    dict set declined "$bench_name at $corner" $reason
                } else {
                    lappend missing "$figure at $corner: $reason"
                }
            }
        }
    }
    if {$missing ne {}} {
        stop "signoff sim on $netlist printed no\n  [join $missing "\n  "]"
    }

    set sampled [simulate [file join $run sigma] $netlist [list $sigma_corner] [dict get $sigma_row samples] offset]
    set sigma [sample_sigma [file join $run sigma] $sampled $sigma_row $sigma_corner]

    lassign [tool_figures $netlist $spec] tool refusals
    lappend sections [netlist_text $netlist $spec $tool $refusals $bench $sigma $sigma_row $sigma_corner $run $declined]
}

set intro "Made by ``tclsh [info script] [join $argv]`` at commit [commit]. The tool's figures come from\
    ``::dewmoc::circuit::evaluate`` at each corner of ``$limits``, the bench figures from ``signoff sim --schematic``\
    of the [join [lrange $benches 0 end-1] ", "] and [lindex $benches end] benches without mismatch and of the offset bench\
    at $sigma_corner with [dict get $sigma_row samples] mismatch samples. A difference is the tool's figure less the bench's,\
    relative to the bench's for idd and ugf. ``*`` marks a difference outside the tool's agreement bounds, 10 percent\
    for idd and ugf, 1 dB for gain and 1 degree for margin. ``!`` marks a bench figure that misses its binding limit,\
    ``~`` one that misses only a stretch limit. n/a stands where the tool gives no figure, and a tool range edge\
    with < or > is a bound, where the tail leaves the device tables before the gain error reaches 0.1 percent."
write_file $output [join [linsert $sections 0 $intro] "\n\n"]\n
puts "wrote $output"
