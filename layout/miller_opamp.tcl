# the tool's sizes; a fault or another design replaces the file, and the schematic is written from the same one
source dewmoc/sizes.tcl
set sizes_file designs/miller_opamp.sizes
if {[catch {::dewmoc::sizes::read $sizes_file} devices]} {
    puts stderr "miller_opamp: $devices"
    exit 1
}

# floorplan margins, um
set device_gap 1.0
set ring_room 2.5
set corridor_height 3.0
set output_gds build/layout/miller_opamp.gds

namespace path {::tcl::mathop ::tcl::mathfunc}

foreach {name entry} $devices {
    lassign $entry type w l ng
    if {$ng eq {}} {
        set ng 1
    }
    dict set table $name [list $type $w $l $ng]
}
set cells [dict create]
set geometry [dict create]
set extblock {}

proc size {name key} {
    global table
    lassign [dict get $table $name] type w l ng
    return [set $key]
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# drawing primitives
proc rect {layer x1 y1 x2 y2} {
    box [on_grid [min $x1 $x2]]um [on_grid [min $y1 $y2]]um \
        [on_grid [max $x1 $x2]]um [on_grid [max $y1 $y2]]um
    paint $layer
}

proc pad {layer x y {dx 0.15} {dy 0.15}} {
    rect $layer [- $x $dx] [- $y $dy] [+ $x $dx] [+ $y $dy]
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [/ $width 2.0]
    rect $layer [- [min $x1 $x2] 0.15] [- $y $half] [+ [max $x1 $x2] 0.15] [+ $y $half]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] [- [min $y1 $y2] 0.15] [+ $x $half] [+ [max $y1 $y2] 0.15]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        pad m$level $x $y 0.15 [expr {$level == 1 ? 0.15 : 0.25}]
        pad m[+ $level 1] $x $y 0.15 0.25
        pad via$level $x $y 0.1 0.1
    }
}

proc label_at {text layer x y {port 0}} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc make_cell {type args} {
    global cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return [dict get $cells $key]
}

proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $name
}

# mosfets: the generator centres the fingers on the cell origin and
# shifts the diffusion 0.095 um away from the single gate contact row
proc place_mos {name x_left y_edge gate} {
    global geometry
    set ng [size $name ng]
    set finger [expr {double([size $name w]) / $ng}]
    set l [size $name l]
    set pitch [+ $l 0.38]
    set sign [expr {$gate eq "top" ? 1 : -1}]
    set topc [expr {$gate eq "top" ? 1 : 0}]
    set cell [make_cell [size $name type] w $finger l $l nf $ng m 1 guard 0 \
                  topc $topc botc [- 1 $topc] viasrc 0 viadrn 0 viagate 0 doports 0]
    set x [+ $x_left 0.15 [* $ng $pitch 0.5]]
    set center [- $y_edge [* $sign $finger 0.5]]
    place $cell $name $x [+ $center [* $sign 0.095]]
    dict set geometry $name [dict create x $x center $center finger $finger \
        l $l ng $ng pitch $pitch sign $sign]
}

proc mos {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc strip_x {name j} {
    return [+ [mos $name x] [* [- $j [/ [mos $name ng] 2.0]] [mos $name pitch]]]
}

proc gate_x {name k} {
    return [strip_x $name [+ $k 0.5]]
}

# drains are the even strips, sources the odd ones
proc strips {name kind} {
    set result {}
    for {set j [expr {$kind eq "D" ? 0 : 1}]} {$j <= [mos $name ng]} {incr j 2} {
        lappend result [strip_x $name $j]
    }
    return $result
}

proc middle {values} {
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc diffusion_left {name} { return [- [strip_x $name 0] 0.15] }
proc diffusion_right {name} { return [+ [strip_x $name [mos $name ng]] 0.15] }

proc diffusion_edge {name side} {
    set outward [expr {$side eq "gate" ? [mos $name sign] : -[mos $name sign]}]
    return [+ [mos $name center] [* $outward [mos $name finger] 0.5]]
}

proc gate_bar {name {x1 {}} {x2 {}}} {
    set sign [mos $name sign]
    set contact [+ [diffusion_edge $name gate] [* $sign 0.22]]
    set half [- [/ [mos $name l] 2.0] 0.02]
    set left [- [gate_x $name 0] $half]
    set right [+ [gate_x $name [- [mos $name ng] 1]] $half]
    if {$x1 ne {}} { set left [min $left [- $x1 0.15]] }
    if {$x2 ne {}} { set right [max $right [+ $x2 0.15]] }
    set inner [- $contact [* $sign 0.08]]
    set outer [+ $contact [* $sign 0.28]]
    rect m1 $left $inner $right $outer
    return [/ [+ $inner $outer] 2.0]
}

proc strip_bar {name kind} {
    set y [mos $name center]
    set positions [strips $name $kind]
    foreach x $positions {
        pad m1 $x $y
        pad via1 $x $y 0.1 0.1
    }
    rect m2 [- [lindex $positions 0] 0.15] [- $y 0.25] [+ [lindex $positions end] 0.15] [+ $y 0.25]
}

proc strip_extend {name kind y} {
    set edge [diffusion_edge $name bulk]
    set start [expr {$y > $edge ? $edge - 0.07 : $edge + 0.07}]
    foreach x [strips $name $kind] {
        rect m1 [- $x 0.13] $start [+ $x 0.13] $y
    }
}

# rppd laid horizontally; its EXTBlock follows the pSD outline, 0.18 um round the poly
proc place_res {name x_center y} {
    global geometry extblock
    set w [size $name w]
    set l [size $name l]
    place [make_cell rppd w $w l $l bar 0 guard 0 doports 0] $name $x_center $y 90
    set end [+ [/ $l 2.0] 0.24]
    dict set geometry $name [dict create left [- $x_center $end] right [+ $x_center $end]]
    set reach [+ [/ $l 2.0] 0.43 0.18]
    set across [+ [/ $w 2.0] 0.18]
    lappend extblock [on_grid [- $x_center $reach]] [on_grid [- $y $across]] \
        [on_grid [+ $x_center $reach]] [on_grid [+ $y $across]]
}

proc resistor {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc tap {type x1 x2 y} {
    rect hv${type}sd $x1 [- $y 0.15] $x2 [+ $y 0.15]
    rect hv${type}sc [+ $x1 0.07] [- $y 0.08] [- $x2 0.07] [+ $y 0.08]
    rect m1 [+ $x1 0.02] [- $y 0.08] [- $x2 0.02] [+ $y 0.08]
}

proc finger_width {names} {
    set widest 0
    foreach name $names {
        set widest [max $widest [expr {double([size $name w]) / [size $name ng]}]]
    }
    return $widest
}

proc draw_miller_opamp {} {
    global device_gap ring_room corridor_height extblock output_gds

    # vertical levels
    set bias_res_y 0.0
    set vss_y 2.2
    set vss_top [+ $vss_y 0.5]
    set src_y [+ $vss_top 0.75]
    set nmos_top [+ $vss_top 1.6 [finger_width {XMN1 XMN2 XMS1 XMS2 XMN3 XMN4 XMN5}]]
    set n1_y [+ $nmos_top 1.0 [/ $corridor_height 2.0]]
    set pair_well_bottom [+ $nmos_top 1.5 $corridor_height]
    set pair_bottom [+ $pair_well_bottom $ring_room 1.0]
    set tail_y [+ $pair_bottom [finger_width {XMP4 XMP5}] 1.0]
    set pair_well_top [+ $tail_y 0.15 0.62 $ring_room]
    set stage_top [+ $pair_well_top $ring_room]
    set vdd_y [+ $stage_top 1.0]
    set pmos_bottom [- $vdd_y 1.0 [finger_width {XMS3 XMP1 XMP2 XMP3 XMP6}]]
    set pbias_y [+ $vdd_y 1.7]
    set rz_y [+ $pbias_y 2.5]
    set track_su [+ $nmos_top 2.2]
    set track_nbias [+ $nmos_top 4.2]
    set track_pbias [+ $nmos_top 6.2]

    # bias nmos row
    set x_origin 2.0
    set x $x_origin
    foreach name {XMS1 XMS2 XMN1 XMN2} {
        place_mos $name $x $nmos_top top
        set x [+ [diffusion_right $name] $device_gap]
    }

    # bias pmos row
    set x [diffusion_left XMS2]
    foreach name {XMS3 XMP1 XMP2 XMP3} {
        place_mos $name $x $pmos_bottom bottom
        set x [+ [diffusion_right $name] $device_gap]
    }
    set bias_well_left [- [diffusion_left XMS3] 1.0]
    set bias_well_right [+ [diffusion_right XMP3] 1.0]

    # first stage, pair row wide enough for an ABBA row with a dummy at each end
    set stage_left [+ $bias_well_right 1.0]
    set pair_pitch [+ [size XMP4 l] 0.38]
    set row_width [+ [* [+ [size XMP4 ng] [size XMP5 ng] 2] $pair_pitch] 0.3]
    set row_left [+ $stage_left $ring_room 0.62 $ring_room]
    set row_right [+ $row_left $row_width]
    set stage_right [+ $row_right $ring_room 0.62 $ring_room]
    place_mos XMP4 $row_left $pair_bottom bottom
    set x [- $row_right 0.3 [* [size XMP5 ng] $pair_pitch]]
    place_mos XMP5 $x $pair_bottom bottom
    foreach {nmos pmos} {XMN3 XMP4 XMN4 XMP5} {
        set half [+ 0.15 [* [size $nmos ng] [+ [size $nmos l] 0.38] 0.5]]
        place_mos $nmos [- [mos $pmos x] $half] $nmos_top top
    }

    # compensation capacitor, bottom edge level with the bias resistor
    # cap_cmim_check clamps each side to 30 um, far inside the 5625 um2 of MIM.g,
    # so the cell is made without the check to keep Cc the one plate of the schematic.
    set cap_half_x [+ [/ [size XCC w] 2.0] 0.6]
    set cap_half_y [+ [/ [size XCC l] 2.0] 0.6]
    set cap_x [+ $stage_right 3.0 $cap_half_x]
    set cap_y [+ $bias_res_y -0.68 $cap_half_y]
    place [make_cell cap_cmim w [size XCC w] l [size XCC l] doports 0] XCC $cap_x $cap_y

    # second stage
    set second_stage_left [+ $cap_x $cap_half_x 3.0]
    place_mos XMP6 $second_stage_left $pmos_bottom bottom
    place_mos XMN5 [+ $second_stage_left 1.5] $nmos_top top

    # resistors
    set x_src [+ [lindex [strips XMN2 S] 0] 0.6]
    place_res XRB [+ $x_src [/ [size XRB l] 2.0] 0.24] $bias_res_y
    place_res XRZ [+ $second_stage_left 1.0 [/ [size XRZ l] 2.0] 0.24] $rz_y

    set block_left [- $x_origin 1.5]
    set block_right [+ [diffusion_right XMP6] 1.5]

    # wells and ties
    set well_top [+ $vdd_y 1.15]
    rect nwell $bias_well_left [- $pmos_bottom 1.0] $bias_well_right $well_top
    rect nwell [- [diffusion_left XMP6] 1.0] [- $pmos_bottom 1.0] [+ [diffusion_right XMP6] 1.0] $well_top
    rect nwell [+ $stage_left $ring_room] $pair_well_bottom [- $stage_right $ring_room] $pair_well_top
    tap n [+ $bias_well_left 0.8] [- $bias_well_right 0.8] $vdd_y
    tap n [- [diffusion_left XMP6] 0.2] [+ [diffusion_right XMP6] 0.2] $vdd_y
    tap n [diffusion_left XMP4] [diffusion_right XMP5] $tail_y
    tap p [+ $block_left 0.3] [- $block_right 0.3] $vss_y

    # rails
    horizontal m1 $vss_y $block_left $block_right 1.0
    horizontal m1 $vdd_y $bias_well_left [+ [diffusion_right XMP6] 1.0] 1.0
    label_at VSS m1 [+ $block_left 1.0] $vss_y 1
    label_at VDD m1 [+ $bias_well_left 1.0] $vdd_y 1

    # sources
    foreach name {XMS1 XMS2 XMN1 XMN3 XMN4 XMN5} {
        strip_extend $name S [- $vss_top 0.1]
    }
    foreach name {XMS3 XMP1 XMP2 XMP3 XMP6} {
        strip_extend $name S [- $vdd_y 0.4]
    }
    foreach name {XMP4 XMP5} {
        strip_extend $name S $tail_y
    }
    horizontal m1 $tail_y [lindex [strips XMP4 S] 0] [lindex [strips XMP5 S] end] 0.5
    label_at tail m1 [lindex [strips XMP4 S] 0] $tail_y

    # drains
    foreach name {XMS1 XMS2 XMN1 XMN2 XMN3 XMN4 XMN5 XMS3 XMP1 XMP2 XMP3 XMP4 XMP5 XMP6} {
        strip_bar $name D
    }

    # src
    strip_extend XMN2 S $src_y
    horizontal m1 $src_y [lindex [strips XMN2 S] 0] [max $x_src [lindex [strips XMN2 S] end]] 0.5
    label_at src m1 [lindex [strips XMN2 S] end] $src_y
    stack $x_src $src_y 1 2
    vertical m2 $x_src $src_y $bias_res_y
    rect m1 [- [resistor XRB right] 0.3] $bias_res_y [+ [resistor XRB right] 0.3] [- $vss_y 0.3]

    # start-up gate to VSS along the left edge
    set x_edge [+ $block_left 0.45]
    vertical m1 $x_edge $vss_y [gate_bar XMS3 $x_edge]

    # su
    set x_su [lindex [strips XMS2 D] 0]
    vertical m3 $x_su [mos XMS2 center] [mos XMS3 center]
    stack $x_su [mos XMS2 center] 2 3
    stack $x_su [mos XMS3 center] 2 3
    stack $x_su $track_su 2 3
    set x_gate [gate_x XMS1 0]
    set y_gate [gate_bar XMS1]
    stack $x_gate $y_gate 1 3
    vertical m3 $x_gate $y_gate $track_su
    stack $x_gate $track_su 2 3
    horizontal m2 $track_su $x_gate $x_su
    label_at su m3 $x_su [+ $track_su 1.0]

    # nbias
    set y_gate [gate_bar XMS2 {} [diffusion_right XMN2]]
    set x_low [lindex [strips XMN1 D] 0]
    set x_high [lindex [strips XMP1 D] 0]
    stack $x_low [mos XMN1 center] 2 3
    stack $x_low $y_gate 1 3
    vertical m3 $x_low [mos XMN1 center] $track_nbias
    stack $x_low $track_nbias 2 3
    stack $x_high [mos XMP1 center] 2 3
    vertical m3 $x_high [mos XMP1 center] $track_nbias
    stack $x_high $track_nbias 2 3
    horizontal m2 $track_nbias $x_low $x_high
    label_at nbias m1 [diffusion_right XMN2] $y_gate

    # pbias
    set y_gate [gate_bar XMP1 {} [diffusion_right XMP3]]
    set x_high [lindex [strips XMP2 D] 0]
    set x_low [middle [strips XMN2 S]]
    stack $x_high [mos XMP2 center] 2 3
    stack $x_high $y_gate 1 3
    stack $x_high $track_pbias 2 3
    stack $x_high $pbias_y 2 3
    vertical m3 $x_high $track_pbias $pbias_y
    stack $x_low [mos XMN2 center] 2 3
    vertical m3 $x_low [mos XMN2 center] $track_pbias
    stack $x_low $track_pbias 2 3
    horizontal m2 $track_pbias $x_low $x_high
    set x_start [lindex [strips XMS1 D] 0]
    stack $x_start [mos XMS1 center] 2 3
    vertical m3 $x_start [mos XMS1 center] $pbias_y
    stack $x_start $pbias_y 2 3
    set x_end [+ [diffusion_right XMP6] 0.6]
    set y_gate [gate_bar XMP6 {} $x_end]
    stack $x_end $y_gate 1 3
    vertical m3 $x_end $y_gate $pbias_y
    stack $x_end $pbias_y 2 3
    horizontal m2 $pbias_y $x_start $x_end
    label_at pbias m2 [+ $stage_left 1.0] $pbias_y

    # tail
    set x_tail [lindex [strips XMP4 S] 0]
    horizontal m2 [mos XMP3 center] [lindex [strips XMP3 D] end] $x_tail 0.5
    vertical m2 $x_tail $tail_y [mos XMP3 center]
    pad via1 $x_tail $tail_y 0.1 0.1

    # mir
    set x_mir [lindex [strips XMN3 D] 0]
    set y_gate [gate_bar XMN3 $x_mir [diffusion_right XMN4]]
    stack $x_mir [mos XMN3 center] 2 3
    stack $x_mir $y_gate 1 3
    stack $x_mir [mos XMP4 center] 2 3
    vertical m3 $x_mir [mos XMN3 center] [mos XMP4 center]
    label_at mir m1 [diffusion_right XMN4] $y_gate

    # inputs
    label_at INN m1 [mos XMP4 x] [gate_bar XMP4] 1
    label_at INP m1 [mos XMP5 x] [gate_bar XMP5] 1

    # n1 corridor on m3 from the first stage to Cc, with m2 and m4 left free along it for the shields
    set x_n1 [lindex [strips XMN4 D] 0]
    stack $x_n1 [mos XMN4 center] 2 3
    stack $x_n1 [mos XMP5 center] 2 3
    vertical m3 $x_n1 [mos XMN4 center] [mos XMP5 center]
    set x_land [- $cap_x $cap_half_x 1.5]
    horizontal m3 $n1_y $x_n1 $x_land 0.5
    label_at n1 m3 [+ $stage_right 0.5] $n1_y

    # cap_cmim's first pin is its top plate: cz lands on TopMetal1, n1 on the Metal5 bottom plate
    stack $x_land $n1_y 3 4
    pad via4 $x_land $n1_y 0.1 0.1
    rect m5 [- $x_land 0.5] [- $n1_y 0.5] [- $cap_x $cap_half_x -1.0] [+ $n1_y 0.5]
    set x_gate [- [diffusion_left XMN5] 0.6]
    set y_gate [gate_bar XMN5 $x_gate]
    rect m5 [+ $cap_x $cap_half_x -1.0] [- $n1_y 0.5] [+ $x_gate 0.5] [+ $n1_y 0.5]
    stack $x_gate $n1_y 3 4
    pad via4 $x_gate $n1_y 0.1 0.1
    vertical m3 $x_gate $y_gate $n1_y
    stack $x_gate $y_gate 1 3

    # cz
    set x_cz [resistor XRZ left]
    stack $x_cz $rz_y 2 4
    pad via4 $x_cz $rz_y 0.1 0.1
    pad m5 $x_cz $rz_y 0.5 0.5
    pad via5 $x_cz $rz_y 0.31 0.31
    set x_plate [+ $cap_x $cap_half_x -4.0]
    rect m6 [+ $x_cz 0.82] [- $rz_y 0.82] $x_plate [+ $rz_y 0.82]

    # down onto the top plate, which a smaller Cc leaves below rz_y
    rect m6 [- $x_plate 1.64] $cap_y $x_plate [+ $rz_y 0.82]
    label_at cz m6 [+ $cap_x $cap_half_x 1.0] $rz_y

    # output
    set x_out [lindex [strips XMN5 D] end]
    stack $x_out [mos XMN5 center] 2 3
    stack $x_out [mos XMP6 center] 2 3
    vertical m3 $x_out [mos XMN5 center] [mos XMP6 center]
    set x_rz [resistor XRZ right]
    stack $x_rz $rz_y 2 3
    stack $x_rz [mos XMP6 center] 2 3
    horizontal m2 [mos XMP6 center] [lindex [strips XMP6 D] end] $x_rz 0.5
    vertical m3 $x_rz [mos XMP6 center] $rz_y
    label_at OUT m3 $x_out [/ [+ $nmos_top $pmos_bottom] 2.0] 1

    # Magic writes no EXTBlock for rppd, so a mask-hints property on the top cell
    # puts 111/0 in the GDS and keeps the build to one Magic run.
    property MASKHINTS_EXTBLOCK $extblock

    select top cell
    file mkdir [file dirname $output_gds]
    gds write $output_gds
}

drc off
units microns
cellname rename (UNNAMED) miller_opamp
load miller_opamp
file delete -force $output_gds
if {[catch draw_miller_opamp message]} {
    puts stderr "miller_opamp: $message"
    exit 1
}
quit -noprompt
