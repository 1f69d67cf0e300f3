namespace eval ::dewmoc::pages {
    variable limits signoff/miller_opamp.limits.toml
    variable config signoff/miller_opamp.toml
    variable header {Row Limit Worst Unit Where Least Greatest Status}

    # corner table columns
    variable columns {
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
    variable corner_benches {op loop offset psrr startup cmrr}

    # proof page columns
    variable proof_columns {
        p1    {p1 rad/s}    %.4g  .pz    percent
        p2    {p2 rad/s}    %.4g  .pz    percent
        zero  {zero rad/s}  %.4g  fit    percent
        ugf   {ugf MHz}     %.3f  bench  percent
        pm    {pm deg}      %.1f  bench  degrees
    }
    variable proof_corners {tt ss_2v7_125 ss_3v6_125_rcfast}

    # netlists and their labels
    variable proof_designs {
        netlist/miller_opamp.spice       signed-off
        tests/cases/hand_design.spice    hand
    }
}

# rst simple table, groups of columns under spanning headings; a sole group with no heading gets one header line
proc ::dewmoc::pages::table {groups rows} {
    # column widths
    set widths {}
    foreach {heading subheadings} $groups {
        foreach subheading $subheadings {
            lappend widths [string length $subheading]
        }
    }
    foreach row $rows {
        if {[llength $row] != [llength $widths]} {
            ::dewmoc::refuse "a table row has [llength $row] cells for [llength $widths] columns: $row"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }

    # room for long headings
    set first 0
    foreach {heading subheadings} $groups {
        set last [expr {$first + [llength $subheadings] - 1}]
        set span [expr {[tcl::mathop::+ {*}[lrange $widths $first $last]] + 2 * ($last - $first)}]
        if {[string length $heading] > $span} {
            lset widths $last [expr {[lindex $widths $last] + [string length $heading] - $span}]
        }
        set first [expr {$last + 1}]
    }

    # header lines
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set top {}
    set spans {}
    set below {}
    set first 0
    foreach {heading subheadings} $groups {
        set last [expr {$first + [llength $subheadings] - 1}]
        set span [expr {[tcl::mathop::+ {*}[lrange $widths $first $last]] + 2 * ($last - $first)}]
        lappend top [format %-*s $span $heading]
        lappend spans [string repeat - $span]
        foreach subheading $subheadings width [lrange $widths $first $last] {
            lappend below [format %-*s $width $subheading]
        }
        set first [expr {$last + 1}]
    }
    set lines [list $border [string trimright [join $top "  "]] [join $spans "  "] \
        [string trimright [join $below "  "]] $border]
    if {[llength $groups] == 2 && [lindex $groups 0] eq {}} {
        set lines [list $border [string trimright [join $below "  "]] $border]
    }

    # body
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $border
    join $lines \n
}

proc ::dewmoc::pages::commit {} {
    set head [exec git -C $::dewmoc::root rev-parse --short HEAD]
    if {[exec git -C $::dewmoc::root status --porcelain] ne {}} {
        append head +changes
    }
    return $head
}

proc ::dewmoc::pages::write {path text} {
    file mkdir [file dirname $path]
    ::dewmoc::proof::write $path $text
}

# bench runs by kind
proc ::dewmoc::pages::signoff_runs {folder} {
    set runs [dict create]
    foreach bench [glob -nocomplain -types d -tails -directory $folder *] {
        foreach run [glob -nocomplain -types d -tails -directory [file join $folder $bench] *] {
            dict set runs $bench [expr {[regexp {_sample_[0-9]+$} $run] ? "samples" : "corners"}] 1
        }
    }
    return $runs
}

# a Limit cell such as 'at least -0.5, at most 0.5' as min and max, or empty when it does not read
proc ::dewmoc::pages::limit_bounds {text} {
    set bounds [dict create]
    foreach part [split $text ,] {
        if {![regexp "^at (least|most) ($::dewmoc::proof::number)\$" [string trim $part] -> side value]
                || [dict exists $bounds $side]} {
            return {}
        }
        dict set bounds [expr {$side eq "least" ? "min" : "max"}] $value
    }
    return $bounds
}

proc ::dewmoc::pages::check_signoff_row {row wanted where} {
    set name [dict get $wanted name]

    # limit and unit as specified
    set bounds [limit_bounds [dict get $row limit]]
    if {$bounds eq {}} {
        ::dewmoc::refuse "$where: row $name has the limit '[dict get $row limit]', which does not read as at least or at most a number"
    }
    foreach key {min max} {
        if {[dict exists $wanted $key] != [dict exists $bounds $key]
                || ([dict exists $wanted $key] && [dict get $wanted $key] != [dict get $bounds $key])} {
            set specified {}
            foreach bound {min max} {
                if {[dict exists $wanted $bound]} {
                    lappend specified "$bound [dict get $wanted $bound]"
                }
            }
            ::dewmoc::refuse "$where: row $name has the limit '[dict get $row limit]', not the specification's [join $specified {, }]"
        }
    }
    set unit [expr {[dict exists $wanted unit] ? [dict get $wanted unit] : ""}]
    if {[dict get $row unit] ne $unit} {
        ::dewmoc::refuse "$where: row $name has the unit '[dict get $row unit]', not the specification's '$unit'"
    }

    # figures only where measured
    if {![regexp {^(met|missed|not measured)(?: |$)} [dict get $row status] -> verdict]} {
        ::dewmoc::refuse "$where: row $name has the status '[dict get $row status]', not met, missed or not measured"
    }
    foreach key {worst least greatest where} {
        set cell [dict get $row $key]
        if {$verdict eq "not measured"} {
            if {$cell ne {}} {
                ::dewmoc::refuse "$where: row $name is not measured, yet its $key cell holds '$cell'"
            }
        } elseif {$key eq "where"} {
            if {$cell eq {}} {
                ::dewmoc::refuse "$where: row $name is [dict get $row status] with no corner where it fell"
            }
        } elseif {![regexp "^$::dewmoc::proof::number\$" $cell]} {
            ::dewmoc::refuse "$where: row $name has the $key figure '$cell', not a number"
        }
    }
}

# signoff's table rows as dicts by heading, each with its specification row's name and figure
proc ::dewmoc::pages::signoff_table {path spec} {
    variable header
    if {![file readable $path]} {
        ::dewmoc::refuse "signoff's table $path cannot be read"
    }
    set runs [signoff_runs [file dirname $path]]
    if {[dict size $runs] == 0} {
        ::dewmoc::refuse "signoff's table $path has no bench run beside it, so its rows cannot be held to the run"
    }

    # rows the runs should give
    set names [dict create]
    set expected {}
    foreach row [dict get $spec spec] {
        if {![dict exists $row about]} {
            continue
        }
        set about [dict get $row about]
        if {[dict exists $names $about]} {
            ::dewmoc::refuse "two rows of the specification share the text '$about'"
        }
        dict set names $about $row
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict exists $runs $bench [expr {[dict exists $row samples] ? "samples" : "corners"}]]} {
            lappend expected [dict get $row name] $bench
        }
    }

    # table lines
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
            ::dewmoc::refuse "$path line $number is no table line: $line"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != [llength $header]} {
            ::dewmoc::refuse "$path line $number has [llength $cells] cells, not [llength $header]: $line"
        }

        # heading and its rule
        if {$number == 1} {
            if {$cells ne $header} {
                ::dewmoc::refuse "$path begins with '$line', not the heading [join $header { | }]"
            }
            continue
        }
        if {$number == 2} {
            if {[lsearch -not -regexp $cells {^-+$}] >= 0} {
                ::dewmoc::refuse "$path line 2 is not the heading's rule: $line"
            }
            continue
        }

        # row against the specification
        set row [dict create]
        foreach key $header cell $cells {
            dict set row [string tolower $key] $cell
        }
        set about [dict get $row row]
        if {![dict exists $names $about]} {
            ::dewmoc::refuse "$path line $number: no row of the specification reads '$about'"
        }
        set wanted [dict get $names $about]
        set name [dict get $wanted name]
        if {$name in [lmap seen $rows {dict get $seen name}]} {
            ::dewmoc::refuse "$path line $number: row $name is given twice"
        }
        if {![dict exists $expected $name]} {
            set bench [lindex [split [dict get $wanted figure] .] 0]
            set kind [expr {[dict exists $wanted samples] ? "over mismatch samples" : "at a corner"}]
            ::dewmoc::refuse "$path line $number: row $name needs a run of the $bench bench $kind, and none is beside the table"
        }
        check_signoff_row $row $wanted "$path line $number"
        dict set row name $name
        dict set row figure [dict get $wanted figure]
        dict set row sampled [dict exists $wanted samples]
        lappend rows $row
    }
    if {$rows eq {}} {
        ::dewmoc::refuse "$path holds no row"
    }

    # refuse a table with rows missing, because signoff writes every row of each bench it ran, measured or not,
    # and a table cut short would read as a shorter specification
    set written [lmap row $rows {dict get $row name}]
    set missing {}
    dict for {name bench} $expected {
        if {$name ni $written} {
            lappend missing "$name ($bench)"
        }
    }
    if {$missing ne {}} {
        ::dewmoc::refuse "$path lacks rows of the benches run beside it: [join $missing {, }]"
    }
    return $rows
}

# signoff's rows as written
proc ::dewmoc::pages::signoff_rows {rows} {
    set groups [list {} {row limit worst where status}]
    set cells {}
    foreach row $rows {
        set worst [dict get $row worst]
        if {$worst ne {}} {
            set worst [string trim "$worst [dict get $row unit]"]
        }
        lappend cells [list [dict get $row name] [string trim "[dict get $row limit] [dict get $row unit]"] \
            $worst [dict get $row where] [dict get $row status]]
    }
    table $groups $cells
}

# one fresh signoff sim run
proc ::dewmoc::pages::simulate {dir netlist corners samples benches jobs} {
    variable config
    file delete -force $dir $dir.out
    file mkdir [file dirname $dir]
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] --schematic \
        --samples $samples -j $jobs --out $dir -D schematic=[file normalize $netlist]]
    set status [catch {exec {*}$command 2>@1} text options]
    write $dir.out $text\n
    # accept exit status 1, which signoff sim gives for a missed row that its own table shows
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
            ::dewmoc::refuse "[join $command] failed, see $dir.out:\n$text"
        }
    }
    return $text
}

# why a figure is missing
proc ::dewmoc::pages::bench_reason {dir bench corner} {
    set log [file join $dir spec $bench $corner run.log]
    if {![file readable $log]} {
        return "$log was not written"
    }
    set said [lsearch -all -inline -regexp [split [::dewmoc::proof::slurp $log] \n] "^$bench: "]
    if {$said eq {}} {
        return "see $log"
    }
    return "[lindex $said end] (see $log)"
}

# tool figures at every corner, and the declined input ranges with their reasons
proc ::dewmoc::pages::tool_figures {netlist spec} {
    set result [dict create]
    set refusals {}
    set design [::dewmoc::circuit::read_netlist $netlist]
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        if {[catch {::dewmoc::circuit::evaluate $design $corner} evaluation options]} {
            ::dewmoc::refuse "the tool cannot evaluate $netlist at $name: [::dewmoc::report::refusal $evaluation $options]"
        }
        set figures [::dewmoc::report::figures $evaluation]

        # range edges, a table bound marked < or >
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

        # offset sigma at tt
        if {$name eq "tt"} {
            dict set figures offset.sigma_mv [expr {[::dewmoc::size::offset_sigma $design $evaluation] * 1e3}]
        }
        dict set result $name $figures
    }
    list $result $refusals
}

# tool beside bench, one netlist
proc ::dewmoc::pages::corner_rows {spec tool bench} {
    variable columns

    # column groups
    set groups [list .. corner]
    foreach {figure heading format kind} $columns {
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

    # one row a corner
    set rows {}
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        set row [list $name]
        foreach {figure heading format kind} $columns {
            set shown none
            if {[dict exists $bench $name $figure]} {
                set measured [dict get $bench $name $figure]
                set shown [format $format $measured]
            }
            set predicted n/a
            if {[dict exists $tool $name $figure]} {
                set predicted [dict get $tool $name $figure]
            }
            switch -- [lindex $kind 0] {
                compared {
                    lassign $kind - measure bound difference_format
                    if {$predicted eq "n/a" || $shown eq "none"} {
                        lappend row $predicted $shown n/a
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
    table $groups $rows
}

# the corner table of each netlist: the tool beside signoff sim on the schematic, and signoff's own rows
proc ::dewmoc::pages::corners {netlists output jobs command} {
    variable limits
    variable corner_benches
    set folder build/corner_table

    set names [lmap netlist $netlists {file rootname [file tail $netlist]}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        ::dewmoc::refuse "two netlists share a name, and each gets its folder by name under $folder"
    }
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            ::dewmoc::refuse "netlist $netlist cannot be read"
        }
    }
    set spec [::dewmoc::spec::load $limits]
    set corners [lmap corner [::dewmoc::spec::corners $spec] {dict get $corner name}]
    set sigma_row {}
    foreach row [dict get $spec spec] {
        if {[dict get $row figure] eq "offset.vos_mv" && [dict exists $row samples]} {
            set sigma_row $row
        }
    }
    if {$sigma_row eq {}} {
        ::dewmoc::refuse "$limits has no row of offset.vos_mv over mismatch samples"
    }
    set sigma_corner tt
    if {$sigma_corner ni $corners} {
        ::dewmoc::refuse "$limits has no corner $sigma_corner for the mismatch samples"
    }

    # the tool's figures come first, so that missing tables or a corner the tool cannot evaluate stop the page
    # before any bench runs
    ::dewmoc::size::check_tables $spec
    set predictions [dict create]
    foreach netlist $netlists {
        dict set predictions $netlist [tool_figures $netlist $spec]
    }
    set head [commit]

    set sections {}
    foreach netlist $netlists name $names {
        set run [file join $folder $name]
        set text [simulate [file join $run corners] $netlist $corners 0 $corner_benches $jobs]
        set bench [::dewmoc::proof::sim_figures $text $corner_benches "signoff sim on $netlist"]
        set missing {}
        set declined {}
        foreach corner $corners {
            foreach {figure heading format kind} $::dewmoc::pages::columns {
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
            ::dewmoc::refuse "signoff sim on $netlist printed no\n  [join $missing "\n  "]"
        }
        simulate [file join $run sigma] $netlist [list $sigma_corner] [dict get $sigma_row samples] offset $jobs

        # signoff's rows: those of the nine-corner benches from that run, the sampled row from the sampled run
        set measured {}
        foreach row [signoff_table [file join $run corners spec table.md] $spec] {
            if {[lindex [split [dict get $row figure] .] 0] in $corner_benches && ![dict get $row sampled]} {
                lappend measured $row
            }
        }
        foreach row [signoff_table [file join $run sigma spec table.md] $spec] {
            if {[dict get $row name] eq [dict get $sigma_row name]} {
                set sigma $row
                lappend measured $row
            }
        }
        if {![info exists sigma]} {
            ::dewmoc::refuse "signoff's table under [file join $run sigma] has no row [dict get $sigma_row name]"
        }

        lassign [dict get $predictions $netlist] tool refusals
        set predicted n/a
        if {[dict exists $tool $sigma_corner offset.sigma_mv]} {
            set predicted [format "%.3f mV" [dict get $tool $sigma_corner offset.sigma_mv]]
        }
        set lines [list "``$netlist``, with the bench runs in ``$run``:" "" [corner_rows $spec $tool $bench] "" \
            "Offset sigma at $sigma_corner over [dict get $sigma_row samples] mismatch samples: tool $predicted,\
            signoff sim [dict get $sigma worst] [dict get $sigma unit]." "" \
            "Each row's worst figure, where it fell and its status, as signoff sim wrote them in its table:" "" \
            [signoff_rows $measured]]
        dict for {where reason} $declined {
            lappend lines "" "The input range is shown as none for the $where: $reason."
        }
        foreach refusal $refusals {
            lappend lines "" "The tool refused $refusal."
        }
        lappend sections [join $lines \n]
        unset sigma
    }

    set intro "Made by ``$command`` at commit $head. The tool's figures come from\
        ``::dewmoc::circuit::evaluate`` at each corner of ``$limits``, the bench figures from ``signoff sim --schematic``\
        of the [join [lrange $corner_benches 0 end-1] ", "] and [lindex $corner_benches end] benches without\
        mismatch and of the offset bench at $sigma_corner with [dict get $sigma_row samples] mismatch samples.\
        A difference is the tool's figure less the bench's, relative to the bench's for idd and ugf. ``*`` marks a\
        difference outside the tool's agreement bounds, 10 percent for idd and ugf, 1 dB for gain and 1 degree for\
        margin. The rows' worst figures and their status are signoff sim's own, copied from the ``spec/table.md``\
        of its runs. n/a stands where the tool gives no figure, and a tool range edge with < or > is a bound, where\
        the tail leaves the device tables before the gain error reaches 0.1 percent."
    set title "Corner table\n============"
    write $output [join [linsert $sections 0 $title $intro] "\n\n"]\n
}

# root as text
proc ::dewmoc::pages::root_text {root format} {
    if {$root eq {}} {
        return none
    }
    lassign $root re im
    if {$im == 0} {
        return [format $format $re]
    }
    return [format "$format%+.3gj" $re $im]
}

proc ::dewmoc::pages::figure_text {figure value format} {
    if {$figure in {p1 p2 zero}} {
        return [root_text $value $format]
    }
    format $format $value
}

proc ::dewmoc::pages::disagreement_text {verdict how} {
    set value [dict get $verdict disagreement]
    if {$value == Inf} {
        set text none
    } elseif {$how eq "percent"} {
        set text [format %.1f [expr {100 * $value}]]
    } else {
        set text [format %.2f $value]
    }
    if {![dict get $verdict pass]} {
        append text " *"
    }
    return $text
}

# transistor proof page; returns the count of figures outside their tolerance
proc ::dewmoc::pages::proof {output command} {
    variable limits
    variable proof_columns
    variable proof_corners
    variable proof_designs
    set folder build/proof

    # one thread per ngspice run
    set ::env(OMP_NUM_THREADS) 1

    # netlists and spec
    foreach {netlist label} $proof_designs {
        if {![file readable $netlist]} {
            ::dewmoc::refuse "netlist $netlist cannot be read"
        }
    }
    set spec [::dewmoc::spec::load $limits]
    set head [commit]

    # one op, two .pz, one .ac and one loop bench per design and corner
    set results [dict create]
    foreach {netlist label} $proof_designs {
        foreach name $proof_corners {
            set dir [file join $folder [file rootname [file tail $netlist]] $name]
            file delete -force $dir
            puts "proof of $netlist at $name in $dir"
            if {[catch {::dewmoc::proof::compare $netlist [::dewmoc::spec::corner $spec $name] $dir} result options]} {
                ::dewmoc::refuse "$netlist at $name: [::dewmoc::report::refusal $result $options]"
            }
            dict set results $label $name $result
        }
    }

    # worst disagreement
    set groups [list .. {design corner}]
    foreach {figure heading format reference how} $proof_columns {
        lappend groups $heading [expr {$how eq "percent" ? "%" : "deg"}]
    }
    set rows {}
    set misses 0
    foreach {netlist label} $proof_designs {
        foreach name $proof_corners {
            set row [list $label $name]
            foreach {figure heading format reference how} $proof_columns {
                set verdict [dict get $results $label $name $figure]
                lappend row [disagreement_text $verdict $how]
                incr misses [expr {![dict get $verdict pass]}]
            }
            lappend rows $row
        }
    }
    set worst [table $groups $rows]

    # figures side by side
    set groups [list .. {design corner}]
    foreach {figure heading format reference how} $proof_columns {
        lappend groups $heading [list tool op $reference]
    }
    set rows {}
    foreach {netlist label} $proof_designs {
        foreach name $proof_corners {
            set row [list $label $name]
            foreach {figure heading format reference how} $proof_columns {
                set verdict [dict get $results $label $name $figure]
                set key [expr {$reference eq "bench" ? "bench" : "pz"}]
                foreach value [list [dict get $verdict tool] [dict get $verdict model] [dict get $verdict $key]] {
                    lappend row [figure_text $figure $value $format]
                }
            }
            lappend rows $row
        }
    }
    set figures [table $groups $rows]

    # page text
    set verdict "Every figure lies within its tolerance at the three corners for both designs."
    if {$misses} {
        set verdict "$misses figures lie outside their tolerance, marked with *."
    }

    set text [join [list \
"Proof on the transistor netlist" \
"===============================" \
"" \
"The amplifier is the two-stage Miller design of ``xschem/miller_opamp.sch``, with Rz in series with Cc. The\
tool predicts its dominant pole p1, its second pole p2, the zero of Rz and Cc, the unity-gain frequency and the\
phase margin from its device tables, without a simulator. This page sets those figures against ngspice with the\
kit's models on the transistor netlist, for the signed-off design that the tool sized (``netlist/miller_opamp.spice``)\
and for the earlier hand-sized design (``tests/cases/hand_design.spice``), at [join [lrange $proof_corners 0 end-1] {, }] and\
[lindex $proof_corners end]." \
"" \
"Made by ``$command`` at commit $head, with the runs in ``$folder``." \
"" \
"Runs" \
"----" \
"" \
"At each corner an op run of the unity-gain follower at vcm prints gm, gds and the capacitances of every\
device. These feed the two-node model by the formulas of ``::dewmoc::circuit::evaluate``, which gives the\
column op. The column tool is the tool's own evaluation from its tables. Two .pz runs take OUT over INP with\
INN held at the follower's OUT, one with INP on its source and one through 1 Ohm. An .ac run of the same\
transfer, at 50 points a decade, feeds the fit that gives the zero. The loop bench is\
``signoff sim signoff/miller_opamp.toml loop --corner NAME --schematic -D schematic=NETLIST``, run as it stands." \
"" \
"The poles are compared with .pz, the zero with the fit (column fit), and the unity-gain frequency and the\
margin with the loop bench.\
A disagreement is the worse of the tool's and the op column's, as the distance from the reference root over\
the reference's size, relative for the frequency and in degrees for the margin. The tolerances are\
15 percent and 3 degrees." \
"" \
"Picking the roots" \
"-----------------" \
"" \
"The .pz search of ngspice gets lost on this netlist. It returns more zeros than poles, and roots that move\
from one run to the other or sit on the points where its search starts. A root counts only when both runs\
return it to within 1e-8 of its size and it is no such start point." \
"" \
"Among the roots that count, a pole and a zero less than 2 percent of the pole apart cancel and both go.\
p1 is the least real pole left, p2 the next pole by size, a complex pair counting once, and the zero is the\
least zero left with its sign. The rule sorts the roots first, so the order in which ngspice prints them does\
not matter, and it refuses a pole in the right half plane." \
"" \
"At ss_2v7_125 and ss_3v6_125_rcfast the .pz search returns the zero of Rz and Cc only from one of its start\
points, so the pick loses it. The zero is therefore taken at every corner from a rational fit of the .ac\
transfer over a decade either side of the crossover, weighted so that its misfit is relative, with the order\
raised until the largest misfit is at most 1e-6. The same 2 percent rule removes the doublets, and the zero\
is the least zero left in the band, with its sign. Where .pz does find the zero (tt), the fit agrees with it\
to 1e-4, which ``tests/tool/transistor.test`` holds." \
"" \
"Worst disagreement" \
"------------------" \
"" \
$worst \
"" \
$verdict \
"" \
"Figures" \
"-------" \
"" \
$figures \
"" \
"Not run" \
"-------" \
"" \
"The other six locked corners, mismatch samples and the extracted layout were not run. The .pz roots belong to\
OUT over INP, not to the loop gain, so the crossover and the margin are compared with the bench alone. The\
zeros that the mirror and the tail node add differ between the two transfers, while the poles and the zero of\
Rz and Cc are common to both."] \n]

    write $output $text\n
    return $misses
}
