# an rst simple table whose header groups columns under a spanning heading
proc table {groups rows} {
    set widths {}
    foreach {heading subheadings} $groups {
        foreach subheading $subheadings {
            lappend widths [string length $subheading]
        }
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set first 0
    foreach {heading subheadings} $groups {
        set last [expr {$first + [llength $subheadings] - 1}]
        set span [expr {[tcl::mathop::+ {*}[lrange $widths $first $last]] + 2 * ($last - $first)}]
        if {[string length $heading] > $span} {
            lset widths $last [expr {[lindex $widths $last] + [string length $heading] - $span}]
        }
        set first [expr {$last + 1}]
    }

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
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $border
    join $lines \n
}
