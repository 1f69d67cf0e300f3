source [file join [file dirname [info script]] common.tcl]

set sizes_file [file join $::root designs miller_opamp.sizes]
set schematic_netlist [file join $::root netlist miller_opamp.spice]
set tool_netlist [file join $::root netlist miller_opamp_tool.spice]

# the committed sizes file with one device's line replaced, or dropped where the line is empty
proc edited_sizes {name device line} {
    set dir [scratch xschem_$name]
    set lines {}
    set found 0
    foreach old [split [slurp $::sizes_file] \n] {
        if {[lindex $old 0] eq "device" && [lindex $old 1] eq $device} {
            incr found
            if {$line ne {}} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    if {$found != 1} {
        error "the committed sizes file has $found lines of $device"
    }
    set path [file join $dir edited.sizes]
    spill $path [join $lines \n]
    return $path
}

# bin/dewmoc with its exit status and what it printed
proc dewmoc {args} {
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec [info nameofexecutable] [file join $::root bin dewmoc] {*}$args 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    list $status $message
}

proc match {first second} {
    dewmoc match --netlist $first --netlist $second
}

# variants of a fixed netlist, so that a new design leaves the cases as they are
set fixed_netlist [file join $::root tests cases hand_design.spice]

proc fixed_variant {name from to} {
    variant_file $::fixed_netlist xschem_match_$name $from $to
}

proc schematic_variant {name from to} {
    variant_file $::schematic_netlist xschem_match_$name $from $to
}

# sizes file

test sizes_reads {the committed sizes file gives every device in the topology's order} -body {
    set devices [::dewmoc::sizes::read $sizes_file]
    list [expr {[dict keys $devices] eq [dict keys $::dewmoc::circuit::topology]}] \
        [dict get $devices XMP1] [dict get $devices XMN3] [dict get $devices XCC] [dict get $devices XRZ]
} -result {1 {sg13_hv_pmos 4 2 1} {sg13_hv_nmos 13.4 4 4} {cap_cmim 41.45 41.45} {rppd 1 33.46}}

test sizes_alone {the reader runs in an interpreter that holds nothing else of the package} -body {
    set child [interp create]
    $child eval [list source [file join $::root dewmoc sizes.tcl]]
    set devices [$child eval [list ::dewmoc::sizes::read $sizes_file]]
    catch {$child eval [list ::dewmoc::sizes::read [file join $::root build none.sizes]]} message options
    interp delete $child
    list [dict size $devices] [dict get $options -errorcode] $message
} -match glob -result {17 {DEWMOC REFUSED} {sizes file */build/none.sizes cannot be read}}

test sizes_missing_file {a sizes file that is not there is refused} -body {
    refusal {::dewmoc::sizes::read [file join $::root build none.sizes]}
} -match glob -result {sizes file */build/none.sizes cannot be read}

test sizes_mos_without_fingers {a mos line without its finger count is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes no_fingers XMN2 {device XMN2 sg13_hv_nmos 32 2}]}
} -match glob -result {sizes file */xschem_no_fingers/edited.sizes line 7: XMN2 is a sg13_hv_nmos, which takes 5 fields (name, kind, width, length and fingers), not 4}

test sizes_passive_with_fingers {a capacitor line with a finger count is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes cap_fingers XCC {device XCC cap_cmim 42.725 42.725 1}]}
} -match glob -result {sizes file */xschem_cap_fingers/edited.sizes line 19: XCC is a cap_cmim, which takes 4 fields (name, kind, width and length), not 5}

test sizes_bare_line {a device line with a name alone is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes bare XRB {device XRB}]}
} -match glob -result {sizes file */xschem_bare/edited.sizes line 8: a device line takes name, kind, width, length and, for a mos, fingers, not 1 field(s)}

test sizes_unknown_kind {a kind outside the kit's four devices is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes kind XRB {device XRB rhigh 1 107.3}]}
} -match glob -result {sizes file */xschem_kind/edited.sizes line 8: XRB is a 'rhigh', which is none of sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd}

test sizes_garbled_width {a word where the width belongs is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes garbled XMN5 {device XMN5 sg13_hv_nmos wide 1 6}]}
} -match glob -result {sizes file */xschem_garbled/edited.sizes line 18: the width of XMN5 is 'wide', not a positive number}

test sizes_zero_length {a length of zero is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes zero XRZ {device XRZ rppd 1 0}]}
} -match glob -result {sizes file */xschem_zero/edited.sizes line 20: the length of XRZ is '0', not a positive number}

test sizes_negative_length {a negative length is refused} -body {
    refusal {::dewmoc::sizes::read [edited_sizes negative XMP4 {device XMP4 sg13_hv_pmos 72.6 -2.5 20}]}
} -match glob -result {sizes file */xschem_negative/edited.sizes line 13: the length of XMP4 is '-2.5', not a positive number}

foreach {case fingers} {fraction 2.5 zero 0 word two} {
    test sizes_fingers_$case "$fingers fingers are refused" -body {
        refusal {::dewmoc::sizes::read [edited_sizes fingers_$case XMN1 "device XMN1 sg13_hv_nmos 8 2 $fingers"]}
    } -match glob -result "sizes file */xschem_fingers_$case/edited.sizes line 6: XMN1 has '$fingers' fingers, not a whole number of one or more"
}

test sizes_twice {a device given twice is refused at its second line} -body {
    refusal {::dewmoc::sizes::read [edited_sizes twice XMP2 "device XMP2 sg13_hv_pmos 4 2 1\ndevice XMP2 sg13_hv_pmos 4 2 1"]}
} -match glob -result {sizes file */xschem_twice/edited.sizes line 6: XMP2 is given twice}

test sizes_no_devices {a file without device lines is refused} -body {
    set path [file join [scratch xschem_no_devices] empty.sizes]
    spill $path "# devices: name, kind, width and length (um), fingers\nunits tail 6 second 14\n"
    refusal {::dewmoc::sizes::read $path}
} -match glob -result {sizes file */xschem_no_devices/empty.sizes has no device lines}

# schematic and symbol

test schematic_current {bin/dewmoc schematic rewrites the committed schematic and symbol unchanged} -body {
    set dir [scratch xschem_current]
    lassign [dewmoc schematic --out $dir] status message
    list $status $message [lsort [glob -tails -directory $dir *]] \
        [expr {[slurp [file join $dir miller_opamp.sch]] eq [slurp [file join $::root xschem miller_opamp.sch]]}] \
        [expr {[slurp [file join $dir miller_opamp.sym]] eq [slurp [file join $::root xschem miller_opamp.sym]]}]
} -result {0 {} {miller_opamp.sch miller_opamp.sym} 1 1}

test schematic_missing_device {sizes without XRZ are refused, and nothing is written} -body {
    set path [edited_sizes missing XRZ {}]
    set dir [file dirname $path]
    lassign [dewmoc schematic --sizes $path --out $dir] status message
    list $status $message [lsort [glob -tails -directory $dir *]]
} -match glob -result {1 {dewmoc: sizes file */xschem_missing/edited.sizes lacks XRZ} edited.sizes}

test schematic_extra_device {a device the topology lacks is refused, and nothing is written} -body {
    set path [edited_sizes extra XRZ "device XRZ rppd 1 32.47\ndevice XMP7 sg13_hv_pmos 4 2 1"]
    set dir [file dirname $path]
    lassign [dewmoc schematic --sizes $path --out $dir] status message
    list $status $message [lsort [glob -tails -directory $dir *]]
} -match glob -result {1 {dewmoc: sizes file */xschem_extra/edited.sizes: XMP7 is not part of the topology} edited.sizes}

test schematic_wrong_kind {a device of another kind than the topology's is refused} -body {
    refusal {::dewmoc::xschem::schematic [::dewmoc::sizes::read [edited_sizes wrong_kind XMS1 {device XMS1 sg13_hv_pmos 1 1 1}]] sizes}
} -result {sizes file sizes: XMS1 is a sg13_hv_pmos, where the topology has a sg13_hv_nmos}

test schematic_no_folder {a folder that is not there is refused} -body {
    set dir [scratch xschem_no_folder]
    dewmoc schematic --out [file join $dir none]
} -match glob -result {1 {dewmoc: schematic */xschem_no_folder/none/miller_opamp.sch cannot be written: there is no folder */xschem_no_folder/none}}

test schematic_grid {sizes off the 5 nm grid are written on it, as the tool's netlist has them} -body {
    set devices [::dewmoc::sizes::read $sizes_file]
    dict set devices XMN5 {sg13_hv_nmos 22.1124 1.0026 6}
    regexp -inline -line {^C \{sg13g2_pr/sg13_hv_nmos.sym\} .* \{name=MN5 .*$} [::dewmoc::xschem::schematic $devices sizes]
} -result {{C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 0 {name=MN5 l=1.005u w=22.11u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}}}

# match

test exact_forms {one value in four spellings is one exact value, and 5 nm apart is another} -body {
    list [lsort -unique [lmap text {30u 30e-6 0.00003 30000N} {::dewmoc::xschem::exact $text}]] \
        [::dewmoc::xschem::exact 30.005u] [::dewmoc::xschem::exact 04] [::dewmoc::xschem::exact 0.0]
} -result {3e-5 30005e-9 4e0 0}

test exact_garbled {a value that is no spice number is refused} -body {
    refusal {::dewmoc::xschem::exact 30um}
} -result {'30um' is not a spice number}

test match_committed {the committed schematic netlist matches the tool's} -body {
    match $schematic_netlist $tool_netlist
} -match glob -result {0 {0 of 17 devices differ between */netlist/miller_opamp.spice and */netlist/miller_opamp_tool.spice
MATCH}}

test match_width_2nm {a width 2 nm off is a mismatch, because match rounds nothing} -body {
    match [fixed_variant width_2nm {^(XMP4 .*) w=30u} {\1 w=30.002u}] $fixed_netlist
} -match glob -result {1 {XMP4 w 30.002u 30u
1 of 17 devices differ between * and *
MISMATCH}}

test match_notation {a width written as 30e-6 is the value of 30u and matches it} -body {
    match [fixed_variant notation {^(XMP4 .*) w=30u} {\1 w=30e-6}] $fixed_netlist
} -match glob -result {0 {0 of 17 devices differ between * and *
MATCH}}

test match_width_both_orders {a width 5 nm wider is a mismatch named with both values, in both orders} -body {
    set wider [fixed_variant width {^(XMP4 .*) w=30u} {\1 w=30.005u}]
    list [match $fixed_netlist $wider] [match $wider $fixed_netlist]
} -match glob -result {{1 {XMP4 w 30u 30.005u
1 of 17 devices differ between * and *
MISMATCH}} {1 {XMP4 w 30.005u 30u
1 of 17 devices differ between * and *
MISMATCH}}}

test match_fingers {one more finger on the driver is a mismatch} -body {
    match $fixed_netlist [fixed_variant fingers {^(XMN5 .*) ng=4} {\1 ng=5}]
} -match glob -result {1 {XMN5 ng 4 5
1 of 17 devices differ between * and *
MISMATCH}}

test match_length {a mirror length 5 nm longer is a mismatch} -body {
    match $fixed_netlist [fixed_variant length {^(XMN3 .*) l=10u} {\1 l=10.005u}]
} -match glob -result {1 {XMN3 l 10u 10.005u
1 of 17 devices differ between * and *
MISMATCH}}

# parameters beyond the sizes, each read and compared as written

foreach instance {XRZ XRB} {
    test match_bends_fraction_$instance "b=0.9 on $instance of the schematic's netlist is refused, in both orders" -body {
        set bent [schematic_variant bends_$instance "^($instance .*) b=0\$" {\1 b=0.9}]
        list [match $bent $tool_netlist] [match $tool_netlist $bent]
    } -match glob -result [lrepeat 2 [list 1 "dewmoc: netlist */xschem_match_bends_$instance/miller_opamp.spice line *: b of $instance is '0.9', not a whole number in plain digits"]]
}

test match_fingers_fraction {4.4 fingers on the driver are refused} -body {
    match $fixed_netlist [fixed_variant fingers_fraction {^(XMN5 .*) ng=4} {\1 ng=4.4}]
} -match glob -result {1 {dewmoc: netlist */xschem_match_fingers_fraction/hand_design.spice line 18: ng of XMN5 is '4.4', not a whole number in plain digits}}

test match_unknown_mos_key {mm_ok on the driver is refused, naming it} -body {
    match $fixed_netlist [fixed_variant mm_ok {^(XMN5 .*)$} {\1 mm_ok=1}]
} -match glob -result {1 {dewmoc: netlist */xschem_match_mm_ok/hand_design.spice line 18: XMN5 has a parameter mm_ok, which the tool does not know; a sg13_hv_nmos takes w, l, ng and m}}

test match_unknown_resistor_key {trise on Rz is refused, naming it} -body {
    match [fixed_variant trise {^(XRZ .*)$} {\1 trise=5}] $fixed_netlist
} -match glob -result {1 {dewmoc: netlist */xschem_match_trise/hand_design.spice line 20: XRZ has a parameter trise, which the tool does not know; a rppd takes w, l, m and b}}

# counts are whole numbers in digits: 4.0 and 0.0 are refused rather than read as 4 and 0, and a leading zero
# changes nothing
test match_fingers_decimal {ng=4.0 on the driver is refused} -body {
    match $fixed_netlist [fixed_variant fingers_decimal {^(XMN5 .*) ng=4} {\1 ng=4.0}]
} -match glob -result {1 {dewmoc: netlist */xschem_match_fingers_decimal/hand_design.spice line 18: ng of XMN5 is '4.0', not a whole number in plain digits}}

test match_bends_decimal {b=0.0 on Rz is refused} -body {
    match $fixed_netlist [fixed_variant bends_decimal {^(XRZ .*) b=0$} {\1 b=0.0}]
} -match glob -result {1 {dewmoc: netlist */xschem_match_bends_decimal/hand_design.spice line 20: b of XRZ is '0.0', not a whole number in plain digits}}

test match_fingers_leading_zero {ng=04 is the count 4 and matches} -body {
    lindex [match $fixed_netlist [fixed_variant fingers_leading_zero {^(XMN5 .*) ng=4} {\1 ng=04}]] 0
} -result 0

test match_bends_both_orders {one bend on Rz is a mismatch named with both counts, in both orders} -body {
    set bent [fixed_variant bends_one {^(XRZ .*) b=0$} {\1 b=1}]
    list [match $fixed_netlist $bent] [match $bent $fixed_netlist]
} -match glob -result {{1 {XRZ b 0 1
1 of 17 devices differ between * and *
MISMATCH}} {1 {XRZ b 1 0
1 of 17 devices differ between * and *
MISMATCH}}}

test match_bends_missing {Rz without b is refused} -body {
    match [fixed_variant bends_missing {^(XRZ .*) b=0$} {\1}] $fixed_netlist
} -match glob -result {1 {dewmoc: netlist */xschem_match_bends_missing/hand_design.spice line 20: XRZ has no b}}

test match_missing_device {a netlist without XCC is refused} -body {
    match $fixed_netlist [fixed_variant no_cc {^XCC .*$} {}]
} -match glob -result {1 {dewmoc: netlist */xschem_match_no_cc/hand_design.spice lacks XCC}}

test match_garbled_width {a garbled width is refused} -body {
    match [fixed_variant garbled {^(XMP6 .*) w=72u} {\1 w=72q}] $fixed_netlist
} -match glob -result {1 {dewmoc: netlist */xschem_match_garbled/hand_design.spice line 17: w of XMP6 is '72q' is not a spice number}}

test match_missing_file {a netlist that is not there is refused} -body {
    match $tool_netlist [file join $::root build none.spice]
} -match glob -result {1 {dewmoc: netlist */build/none.spice cannot be read}}

test match_one_netlist {match with one netlist is refused} -body {
    dewmoc match --netlist $tool_netlist
} -result {1 {dewmoc: match compares two netlists, given as --netlist A --netlist B}}

cleanupTests
