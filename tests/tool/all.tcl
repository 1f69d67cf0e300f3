# runs every tests/tool/*.test, or those named on the command line; a test listed as tests:NAME in
# signoff/pending is a known miss
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path $root

set patterns [expr {[llength $argv] ? [lmap name $argv {format %s.test $name}] : {*.test}}]
file mkdir [file join $root build tests tool]
set record [file join $root build tests tool output.txt]
set errors [file join $root build tests tool errors.txt]
# tcltest appends to both files
file delete $record $errors

# read before the tests run, because test bodies run at global level and may reuse any name
set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set handle [open $pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^tests:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $handle
}
namespace eval ::suite [list variable listed $listed record $record errors $errors]

tcltest::configure -testdir $here -file $patterns -singleproc 1 -verbose {pass skip error start} \
    -outfile $record -errfile $errors
set ::argv {}
tcltest::runAllTests
close [tcltest::outputChannel]
close [tcltest::errorChannel]

# tcltest's own summary is not trusted: the names are read back from its log
set passed {}
set failed {}
set skipped {}
set sourcing {}
set listed $::suite::listed
set handle [open $::suite::record]
set text [read $handle]
close $handle
set handle [open $::suite::errors]
append text \n [read $handle]
close $handle
set file {}
foreach line [split $text \n] {
    if {[regexp {^(\S+\.test)$} $line -> name]} {
        set file $name
    } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
        lappend passed $name
    } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
        lappend failed $name
    } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
        lappend skipped $name
    } elseif {[regexp {^Test file error: (.*)} $line -> what]} {
        lappend sourcing "$file: $what"
    }
}


set known 0
set stale 0
foreach name $passed {
    if {$name in $listed} {
        puts "STALE  $name: passes but is listed as tests:$name in signoff/pending"
        incr stale
    } else {
        puts "pass   $name"
    }
}
foreach name $failed {
    if {$name in $listed} {
        puts "miss   $name (listed)"
        incr known
    } else {
        puts "FAIL   $name"
    }
}
# a skipped test has not run, so it counts as failed
foreach name $skipped {
    puts "FAIL   $name: skipped"
    lappend failed $name
}
foreach what $sourcing {
    puts "FAIL   test file error: $what"
    lappend failed "file:$what"
}
if {[llength $passed] + [llength $failed] == 0} {
    puts "FAIL   no test ran"
    lappend failed none
}
if {[llength $failed] - $known > 0} {
    puts "log of the failures in $::suite::record"
}
puts "listed misses: $known, stale rows: $stale"
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $failed] - $known + $stale > 0}]
