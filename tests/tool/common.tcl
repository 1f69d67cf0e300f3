# shared set-up of the tool's test files
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {$root ni $auto_path} {
    lappend auto_path $root
}
package require dewmoc

# relative difference, for tolerances given as fractions
proc relative {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a fresh folder under build/tests/tool for one test's files
proc scratch {name} {
    set dir [file join $::root build tests tool $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

source [file join $root tests cases twonode_cases.tcl]

# gm2 that puts the exact poles of a base case ratio apart, from p1 p2 = c/a and p1 + p2 = b/a
proc with_ratio {base ratio} {
    dict with base {}
    set a [expr {$c1 * $cc + $c1 * $cl + $cc * $cl}]
    set c [expr {$go1 * $go2}]
    set p1 [expr {sqrt($c / ($a * $ratio))}]
    set b [expr {$a * $p1 * (1 + $ratio)}]
    dict replace $base gm2 [expr {($b - $c1 * $go2 - $cl * $go1) / $cc - $go1 - $go2}]
}

# the message of a refusal, or a note that there was none
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {DEWMOC REFUSED}} {
            return $message
        }
        return "not a refusal: $message"
    }
    return "no refusal"
}

# one ngspice run in its own folder; a non-zero exit or an error line fails the test
proc ngspice {dir name deck} {
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    # ngspice may write warnings on stderr; only its exit status and the log decide
    if {$status} {
        error "ngspice $path failed: $message"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(?:[Ee]rror|[Ff]atal).*$} $log line]} {
        error "ngspice $path: $line"
    }
    return $log
}

# a printed value of a log, which must be there
proc logged {log name} {
    if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)" $log -> value]} {
        error "no '$name = ' line in the log"
    }
    return $value
}

# a copy of a committed file with one line changed, in a scratch folder
proc variant_file {source name from to} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set changed [regsub -line -- $from $text $to text]
    if {$changed != 1} {
        error "the variant $name of $source matched $changed lines"
    }
    set path [file join [scratch $name] [file tail $source]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
