package require Tcl 8.6
package provide dewmoc 0.1

namespace eval ::dewmoc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# errors that a user can act on carry this code, so the command line prints them without a trace
proc ::dewmoc::refuse {message} {
    return -code error -errorcode {DEWMOC REFUSED} $message
}

foreach part {spec tables passives twonode circuit budget report proof size} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path
