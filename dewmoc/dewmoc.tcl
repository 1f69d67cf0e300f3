package require Tcl 8.6
package provide dewmoc 0.1

namespace eval ::dewmoc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# errors that a user can act on carry this code, so the command line prints them without a trace
proc ::dewmoc::refuse {message} {
    return -code error -errorcode {DEWMOC REFUSED} $message
}

# a file of entries, one a line with its values, # for comments; every entry once, every value a positive number
proc ::dewmoc::entries {path what entries} {
    if {![file readable $path]} {
        refuse "$what $path cannot be read"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        set rest [lassign [regexp -all -inline {\S+} $line] name]
        if {![dict exists $entries $name]} {
            refuse "$what $path line $number: no entry is called $name"
        }
        if {[llength $rest] != [dict get $entries $name]} {
            refuse "$what $path line $number: $name takes [dict get $entries $name] value(s), not [llength $rest]"
        }
        foreach value $rest {
            if {![string is double -strict $value] || $value <= 0} {
                refuse "$what $path line $number: $name has '$value', not a positive number"
            }
        }
        if {[dict exists $result $name]} {
            refuse "$what $path line $number: $name is given twice"
        }
        dict set result $name $rest
    }
    foreach name [dict keys $entries] {
        if {![dict exists $result $name]} {
            refuse "$what $path has no $name"
        }
    }
    return $result
}

foreach part {sizes spec tables passives twonode circuit budget report proof size pages xschem} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
