package require Tcl 8.6
package provide dewmoc 0.1

namespace eval ::dewmoc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# user errors carry this code, and the command line prints them without a stack trace
proc ::dewmoc::refuse {message} {
    return -code error -errorcode {DEWMOC REFUSED} $message
}

# one entry a line with its values, # starting a comment; every entry once, every value positive
proc ::dewmoc::entries {path what entries} {
    if {![file readable $path]} {
        refuse "$what $path cannot be read"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # entries line by line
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

    # every entry given
    foreach name [dict keys $entries] {
        if {![dict exists $result $name]} {
            refuse "$what $path has no $name"
        }
    }
    return $result
}

# load the parts
foreach part {sizes spec tables passives twonode circuit budget report proof size pages xschem} {
    source [file join [file dirname [info script]] $part.tcl]
}
unset part
