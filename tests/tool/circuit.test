source [file join [file dirname [info script]] common.tcl]

set netlist [file join $::root tests cases hand_design.spice]
set spec [::dewmoc::spec::load [file join $::root signoff miller_opamp.limits.toml]]

proc netlist_variant {name from to} {
    variant_file $::netlist circuit_$name $from $to
}

test netlist_reads {the hand-sized netlist gives every instance, sizes in um} -body {
    set design [::dewmoc::circuit::read_netlist $netlist]
    list [dict size $design] [dict get $design XMS3 l] [dict get $design XMP4 w] [dict get $design XMP6 ng] \
        [dict get $design XRB l] [dict get $design XCC w]
} -result {17 30.0 30.0 18 65.0 40.0}

test netlist_missing_file {a missing netlist is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [file join $::root build no_such.spice]}
} -match glob -result {netlist */no_such.spice cannot be read}

test netlist_missing_instance {a netlist without XRZ is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant no_rz {^XRZ .*$} {}]}
} -match glob -result {netlist * lacks XRZ}

test netlist_multiplier {m = 2 on the driver is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant multiplier {^(XMN5 .*) m=1$} {\1 m=2}]}
} -match glob -result {*XMN5 has m = 2*}

test netlist_wrong_node {a driver whose drain is on n1 is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant node {^XMN5 OUT n1} {XMN5 n1 n1}]}
} -match glob -result {*XMN5 is 'n1 n1 VSS VSS sg13_hv_nmos', not 'OUT n1 VSS VSS sg13_hv_nmos'}

test netlist_garbled_number {w=20x on the driver is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant garbled {^(XMN5 .*) w=20u} {\1 w=20x}]}
} -match glob -result {*w of XMN5 is '20x' is not a spice number}

test netlist_extra_instance {an instance outside the topology is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant extra {^(XRZ .*)$} "\\1\nXEXTRA OUT VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1"]}
} -match glob -result {*instance XEXTRA is not part of the topology}

test netlist_port_order {ports in another order are refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant ports {^\.subckt miller_opamp INP INN} {.subckt miller_opamp INN INP}]}
} -match glob -result {*miller_opamp has ports INN INP OUT VDD VSS, not INP INN OUT VDD VSS}

test netlist_written {the parameters as written come back, each device's in the order the project writes them} -body {
    ::dewmoc::circuit::read_netlist $netlist written
    list [dict size $written] [dict get $written XMN5] [dict get $written XRZ] [dict get $written XCC]
} -result {17 {w 20u l 1u ng 4 m 1} {w 1u l 20u m 1 b 0} {w 40u l 40u m 1}}

test netlist_bends_whole {one bend on Rz is read as the count 1} -body {
    dict get [::dewmoc::circuit::read_netlist [netlist_variant bends_one {^(XRZ .*) b=0$} {\1 b=1}]] XRZ
} -result {kind rppd w 1.0 l 20.0 b 1}

test netlist_bends_fraction {b=0.9 on Rb is refused rather than read as no bend} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant bends_fraction {^(XRB .*) b=0$} {\1 b=0.9}]}
} -match glob -result {*line 8: b of XRB is '0.9', not a whole number in plain digits}

test netlist_bends_negative {b=-1 on Rz is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant bends_negative {^(XRZ .*) b=0$} {\1 b=-1}]}
} -match glob -result {*line 20: b of XRZ is '-1', not a whole number in plain digits}

test netlist_fingers_fraction {4.4 fingers are refused rather than rounded} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant fingers_fraction {^(XMN5 .*) ng=4} {\1 ng=4.4}]}
} -match glob -result {*line 18: ng of XMN5 is '4.4', not a whole number in plain digits}

test netlist_fingers_zero {no fingers are refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant fingers_zero {^(XMN5 .*) ng=4} {\1 ng=0}]}
} -match glob -result {*line 18: XMN5 has no positive ng}

test netlist_multiplier_decimal {m=1.0 is refused like any count not in plain digits} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant multiplier_decimal {^(XMN5 .*) m=1$} {\1 m=1.0}]}
} -match glob -result {*line 18: m of XMN5 is '1.0', not a whole number in plain digits}

test netlist_unknown_capacitor_key {a parameter the tool does not know on Cc is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant mf {^(XCC .*)$} {\1 mf=1}]}
} -match glob -result {*line 19: XCC has a parameter mf, which the tool does not know; a cap_cmim takes w, l and m}

test netlist_no_multiplier {Cc without m is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant no_m {^(XCC .*) m=1$} {\1}]}
} -match glob -result {*line 19: XCC has no m}

test netlist_key_twice {a width given twice is refused} -body {
    refusal {::dewmoc::circuit::read_netlist [netlist_variant width_twice {^(XMN5 .*)$} {\1 w=20u}]}
} -match glob -result {*line 18: XMN5 gives w twice}

test netlist_upper_case_key {W=20u is the width, as spice reads it} -body {
    ::dewmoc::circuit::read_netlist [netlist_variant upper_case {^(XMN5 .*) w=20u} {\1 W=20u}] written
    dict get $written XMN5
} -result {w 20u l 1u ng 4 m 1}

test corner_temperature_outside_tables {a corner at 85 C has no table and is refused} -body {
    set corner [dict replace [::dewmoc::spec::corner $spec tt] temp 85]
    refusal {::dewmoc::circuit::evaluate [::dewmoc::circuit::read_netlist $netlist] $corner}
} -result {the device tables hold -40, 27 and 125 C, not 85 C}

test variant_cc_area_halved {Cc at half its area} -body {
    set design [::dewmoc::circuit::variant [::dewmoc::circuit::read_netlist $netlist] cc_area_halved]
    list [dict get $design XCC w] [dict get $design XCC l]
} -result {40.0 20.0}

test variant_second_stage_halved {driver and load at half their width and fingers} -body {
    set design [::dewmoc::circuit::variant [::dewmoc::circuit::read_netlist $netlist] second_stage_halved]
    list [dict get $design XMN5 w] [dict get $design XMN5 ng] [dict get $design XMP6 w] [dict get $design XMP6 ng]
} -result {10.0 2 36.0 9}

test variant_unknown {a fault the tool cannot plant is refused} -body {
    refusal {::dewmoc::circuit::variant [::dewmoc::circuit::read_netlist $netlist] finger_out_of_centroid}
} -match glob -result {no fault finger_out_of_centroid*}

# a design with a 44 um Cc sits between the two: at ss_2v7_125 its crossover clears 3 MHz only with
# typical passives, because wcs rppd lowers gm and wcs cap_cmim raises Cc
test passives_decide_the_rows {a design that meets every row with typical passives misses with wcs ones} -body {
    set design [::dewmoc::circuit::read_netlist $netlist]
    dict set design XCC w 44.0
    dict set design XCC l 44.0
    set slow [::dewmoc::spec::corner $spec ss_2v7_125]
    set met {}
    foreach passives {typ wcs} {
        set corner [dict replace $slow res $passives cap $passives]
        set figures [::dewmoc::report::figures [::dewmoc::circuit::evaluate $design $corner]]
        set count 0
        foreach figure $::dewmoc::report::predicted {
            incr count [::dewmoc::spec::meets [::dewmoc::spec::row $spec $figure] [dict get $figures $figure]]
        }
        lappend met $count [format %.2f [dict get $figures loop.ugf_mhz]]
    }
    list [lindex $met 0] [lindex $met 2] [expr {[lindex $met 1] >= 3}] [expr {[lindex $met 3] < 3}]
} -result {4 3 1 1}

test constant_gm_tracks_resistor {the core's XMN1 transconductance stays near 1/Rb at every corner (K = 4)} -body {
    set design [::dewmoc::circuit::read_netlist $netlist]
    set products {}
    foreach corner [::dewmoc::spec::corners $spec] {
        set evaluation [::dewmoc::circuit::evaluate $design $corner]
        set state [dict create design $design process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd] rb [dict get $evaluation rb]]
        set nbias [dict get $evaluation voltages nbias]
        set gm [dict get [::dewmoc::circuit::point $state XMN1 $nbias $nbias] gm]
        lappend products [expr {$gm * [dict get $evaluation rb]}]
    }
    set low [tcl::mathfunc::min {*}$products]
    set high [tcl::mathfunc::max {*}$products]
    list [expr {$low > 0.6 && $high < 1.4}] [expr {$high / $low < 1.25}]
} -result {1 1}

test follower_newton_residual {at tt the pair's last newton surplus is under 1e-9 of the tail current} -body {
    set corner [::dewmoc::spec::corner $spec tt]
    set evaluation [::dewmoc::circuit::evaluate [::dewmoc::circuit::read_netlist $netlist] $corner]
    set follower [::dewmoc::circuit::follower_offset [dict get $evaluation state] [dict get $corner params vcm] \
        [dict get $evaluation vsg_bias]]
    expr {abs([dict get $follower residual]) < 1e-9 * [dict get $evaluation currents tail]}
} -result 1

# node capacitances at tt summed by hand from the capacitances the tables give each device at its bias: n1 holds
# XMN5's gate less its overlap to OUT (which joins Cc) and the drains of XMP5 and XMN4; OUT holds the load, both
# drains, XMP6's overlap and half of INN's gate; the mirror node holds XMN3's gate and drain, less its gate-drain
# parts, with XMN4's gate and XMP4's drain
test node_capacitances_by_hand {C1, CL, Cc and the mirror's capacitance at tt against the device capacitances} -body {
    set corner [::dewmoc::spec::corner $spec tt]
    set evaluation [::dewmoc::circuit::evaluate [::dewmoc::circuit::read_netlist $netlist] $corner]
    set state [dict get $evaluation state]
    dict with evaluation voltages {}
    set vdd [dict get $state vdd]
    set n5 [::dewmoc::circuit::point $state XMN5 $n1 $out]
    set p5 [::dewmoc::circuit::point $state XMP5 [expr {$tail - $out}] [expr {$tail - $n1}]]
    set n4 [::dewmoc::circuit::point $state XMN4 $mir $n1]
    set p6 [::dewmoc::circuit::point $state XMP6 [dict get $evaluation vsg_bias] [expr {$vdd - $out}]]
    set p4 [::dewmoc::circuit::point $state XMP4 [expr {$tail - $out}] [expr {$tail - $mir}]]
    set n3 [::dewmoc::circuit::point $state XMN3 $mir $mir]
    foreach device {n5 p5 n4 p6 p4 n3} {
        foreach name {cgg cgd cdg cjd} {
            set ${device}_$name [dict get [set $device] $name]
        }
    }
    set c1 [expr {($n5_cgg - $n5_cgd) + ($p5_cgd + $p5_cjd) + ($n4_cgd + $n4_cjd)}]
    set cl [expr {[dict get $corner params cload] + $n5_cjd + ($p6_cjd + $p6_cgd) + 0.5 * ($p4_cgg + $p4_cgd)}]
    set cc [expr {[dict get $evaluation cc] + $n5_cgd}]
    set mirror [expr {($n3_cgg - $n3_cgd - $n3_cdg + $n3_cjd) + $n4_cgg + ($p4_cgd + $p4_cjd)}]
    set params [dict get $evaluation params]
    list [expr {min($n5_cgd, $n5_cjd, $n3_cjd) > 1e-16}] \
        [expr {[relative [dict get $params c1] $c1] < 1e-12}] [expr {[relative [dict get $params cl] $cl] < 1e-12}] \
        [expr {[relative [dict get $params cc] $cc] < 1e-12}] \
        [expr {[relative [lindex [dict get $evaluation first_stage_transfer denominator] 1] $mirror] < 1e-12}]
} -result {1 1 1 1 1}

cleanupTests
