lappend auto_path .
package require dewmoc
source [file join [file dirname [info script]] rst_table.tcl]

set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set limits signoff/miller_opamp.limits.toml
set corners {tt ss_2v7_125 ss_3v6_125_rcfast}
set designs {
    netlist/miller_opamp.spice       signed-off
    netlist/miller_opamp_tool.spice  tool
}
set folder build/proof

# figure, heading, unit of the figures, reference and how a disagreement is shown
set columns {
    p1    {p1 rad/s}    %.4g  .pz    percent
    p2    {p2 rad/s}    %.4g  .pz    percent
    zero  {zero rad/s}  %.4g  .pz    percent
    ugf   {ugf MHz}     %.3f  bench  percent
    pm    {pm deg}      %.1f  bench  degrees
}

proc stop {message} {
    puts stderr "transistor_proof: $message"
    exit 1
}

proc commit {} {
    set head [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain] ne {}} {
        append head +changes
    }
    return $head
}

# a root as its real part, or re+im j for a complex one
proc root_text {root format} {
    if {$root eq {}} {
        return none
    }
    lassign $root re im
    if {$im == 0} {
        return [format $format $re]
    }
    return [format "$format%+.3gj" $re $im]
}

proc figure_text {figure value format} {
    if {$figure in {p1 p2 zero}} {
        return [root_text $value $format]
    }
    format $format $value
}

proc disagreement_text {verdict how} {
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

if {![file exists $limits]} {
    stop "run it from the repository's root, where $limits is"
}
set output doc/transistor_proof.rst
if {[llength $argv] == 1} {
    set output [lindex $argv 0]
} elseif {[llength $argv] > 1} {
    stop "usage: tclsh doc/transistor_proof.tcl ?OUTPUT.rst?"
}
foreach {netlist label} $designs {
    if {![file readable $netlist]} {
        stop "netlist $netlist cannot be read"
    }
}
if {[catch {::dewmoc::spec::load $limits} spec options]} {
    stop [::dewmoc::report::refusal $spec $options]
}
set head [commit]

# one op, two .pz and one loop bench per design and corner
set results [dict create]
foreach {netlist label} $designs {
    foreach name $corners {
        set dir [file join $folder [file rootname [file tail $netlist]] $name]
        file delete -force $dir
        puts "proof of $netlist at $name in $dir"
        if {[catch {::dewmoc::proof::compare $netlist [::dewmoc::spec::corner $spec $name] $dir} result options]} {
            stop "$netlist at $name: [::dewmoc::report::refusal $result $options]"
        }
        dict set results $label $name $result
    }
}

# worst disagreement
set groups [list .. {design corner}]
foreach {figure heading format reference how} $columns {
    lappend groups $heading [expr {$how eq "percent" ? "%" : "deg"}]
}
set rows {}
set misses 0
foreach {netlist label} $designs {
    foreach name $corners {
        set row [list $label $name]
        foreach {figure heading format reference how} $columns {
            set verdict [dict get $results $label $name $figure]
            lappend row [disagreement_text $verdict $how]
            incr misses [expr {![dict get $verdict pass]}]
        }
        lappend rows $row
    }
}
set worst [table $groups $rows]

# the figures beside each other
set groups [list .. {design corner}]
foreach {figure heading format reference how} $columns {
    lappend groups $heading [list tool op $reference]
}
set rows {}
foreach {netlist label} $designs {
    foreach name $corners {
        set row [list $label $name]
        foreach {figure heading format reference how} $columns {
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
phase margin from its device tables, without a simulator. This page sets those figures against ngspice with the kit's models on the transistor netlist, for the signed-off design\
(``netlist/miller_opamp.spice``) and for the tool's own (``netlist/miller_opamp_tool.spice``), at\
[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]." \
"" \
"Made by ``tclsh doc/transistor_proof.tcl`` at commit $head, with the runs in ``$folder``." \
"" \
"Runs" \
"----" \
"" \
"At each corner an op run of the unity-gain follower at vcm prints gm, gds and the capacitances of every\
device. These feed the two-node model by the formulas of ``::dewmoc::circuit::evaluate``, which gives the\
column op. The column tool is the tool's own evaluation from its tables. Two .pz runs take OUT over INP with\
INN held at the follower's OUT, one with INP on its source and one through 1 Ohm. The loop bench is\
``signoff sim signoff/miller_opamp.toml loop --corner NAME --schematic -D schematic=NETLIST``, run as it stands." \
"" \
"The poles and the zero are compared with .pz, the unity-gain frequency and the margin with the loop bench.\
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

set handle [open $output w]
puts $handle $text
close $handle
puts "wrote $output"
exit [expr {$misses > 0}]
