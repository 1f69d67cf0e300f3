namespace eval ::dewmoc::budget {
    # entries and their value counts
    variable entries {
        branch_current 1 tail_current 1 second_current 1 gm1 1 gm2 1 cc 1 zero_ratio 1
        finger_width 1 unit_length 1 core_length 1 core_fingers 1 core_ratio 1
        pair_length 1 driver_length 1 mirror 3 resistor_width 1
        startup_pullup 2 startup_sense 2 startup_switch 2
    }
}

proc ::dewmoc::budget::read {path} {
    variable entries
    ::dewmoc::entries $path budget $entries
}

proc ::dewmoc::budget::mos {kind w l ng} {
    dict create kind $kind w [expr {double($w)}] l [expr {double($l)}] ng [expr {int($ng)}]
}

# VGS for a gm/ID
proc ::dewmoc::budget::vgs_for_ratio {state kind l ratio vds name} {
    set process [dict get $state process]
    set temp [dict get $state temp]

    # bracket from 0.2 to 2.5 V
    set low 0.2
    set high 2.5
    set best [dict get [::dewmoc::tables::point $kind $process $temp $l $low $vds 0.0] gm_id]
    if {$ratio >= $best} {
        ::dewmoc::refuse [format "%s needs a gm/ID of %.3g, above the %.3g that a %g um %s reaches at tt" \
            $name $ratio $best $l $kind]
    }
    if {$ratio <= [dict get [::dewmoc::tables::point $kind $process $temp $l $high $vds 0.0] gm_id]} {
        ::dewmoc::refuse [format "%s needs a gm/ID of %.3g, under what a %g um %s gives at %.1f V" $name $ratio $l $kind $high]
    }

    # the bisection relies on gm/ID falling as VGS rises above threshold
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[dict get [::dewmoc::tables::point $kind $process $temp $l $middle $vds 0.0] gm_id] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# width and even finger count
proc ::dewmoc::budget::width_for {state kind l current ratio vds finger name} {
    set vgs [vgs_for_ratio $state $kind $l $ratio $vds $name]
    set per_um [dict get [::dewmoc::tables::point $kind [dict get $state process] [dict get $state temp] $l $vgs $vds 0.0] id_w]
    set width [expr {$current / $per_um}]
    set fingers [expr {max(2, 2 * int(ceil($width / $finger / 2.0)))}]
    list [finger_grid $kind $width $fingers] $fingers
}

# round each finger up to the 10 nm grid of the kit's device generator and to at least wmin, so that no device
# comes out narrower than its current and gm/ID ask for; the 1e-6 keeps a width already on the grid from stepping up
proc ::dewmoc::budget::finger_grid {kind width fingers} {
    set least [expr {ceil([dict get [::dewmoc::tables::kit $kind] wmin] / 0.01 - 1e-6)}]
    set steps [expr {ceil($width / $fingers / 0.01 - 1e-6)}]
    expr {$fingers * max($least, $steps) * 0.01}
}

# devices sized at tt
proc ::dewmoc::budget::design {budget spec} {
    dict with budget {}

    # tt conditions
    set corner [::dewmoc::spec::corner $spec tt]
    set vdd [expr {double([dict get $corner vdd])}]
    set vcm [expr {double([dict get $corner params vcm])}]
    set temp [dict get $corner temp]
    set nmos sg13_hv_nmos
    set pmos sg13_hv_pmos
    set state [dict create process [dict get $corner process] temp [::dewmoc::circuit::table_temp $temp] vdd $vdd]
    set design [dict create]

    # pmos unit copies
    set tail_units [expr {int(round($tail_current / $branch_current))}]
    set second_units [expr {int(round($second_current / $branch_current))}]
    foreach {name units} [list tail_current $tail_units second_current $second_units] {
        if {$units < 1} {
            ::dewmoc::refuse "the budget's $name is under half a branch current, so no unit copy carries it"
        }
    }
    foreach name {XMP1 XMP2} {
        dict set design $name [mos $pmos $finger_width $unit_length 1]
    }
    dict set design XMP3 [mos $pmos [expr {$tail_units * $finger_width}] $unit_length $tail_units]
    dict set design XMP6 [mos $pmos [expr {$second_units * $finger_width}] $unit_length $second_units]

    # constant-gm core
    set ratio [expr {int(round($core_ratio))}]
    dict set design XMN1 [mos $nmos [expr {$core_fingers * $finger_width}] $core_length $core_fingers]
    dict set design XMN2 [mos $nmos [expr {$ratio * $core_fingers * $finger_width}] $core_length [expr {$ratio * $core_fingers}]]

    # Rb at the branch current
    dict set state design $design
    set vsg [::dewmoc::circuit::diode_voltage $state XMP2 $branch_current]
    set vgs1 [::dewmoc::circuit::diode_voltage $state XMN1 $branch_current]
    set low 0.0
    set high $vgs1
    for {set step 0} {$step < 60} {incr step} {
        set source [expr {0.5 * ($low + $high)}]
        set vgs2 [::dewmoc::circuit::gate_voltage $state XMN2 $branch_current [expr {$vdd - $vsg - $source}] $source]
        if {$vgs1 - $vgs2 - $source > 0} {
            set low $source
        } else {
            set high $source
        }
    }
    set rb [expr {$source / $branch_current}]
    dict set design XRB [dict create kind rppd w [expr {double($resistor_width)}] \
        l [::dewmoc::passives::length_for [dict get $corner res] $temp $resistor_width $rb] b 0]

    # mirror from the budget
    lassign $mirror mirror_width mirror_length mirror_fingers
    foreach name {XMN3 XMN4} {
        dict set design $name [mos $nmos $mirror_width $mirror_length $mirror_fingers]
    }

    # input pair for gm1
    set half [expr {0.5 * $tail_units * $branch_current}]
    lassign [width_for $state $pmos $pair_length $half [expr {$gm1 / $half}] 1.1 $finger_width gm1] width fingers
    foreach name {XMP4 XMP5} {
        dict set design $name [mos $pmos $width $pair_length $fingers]
    }

    # driver for gm2
    set current [expr {$second_units * $branch_current}]
    lassign [width_for $state $nmos $driver_length $current [expr {$gm2 / $current}] $vcm $finger_width gm2] width fingers
    dict set design XMN5 [mos $nmos $width $driver_length $fingers]

    # square Cc
    set side [::dewmoc::passives::side_for [dict get $corner cap] $temp $cc]
    dict set design XCC [dict create kind cap_cmim w $side l $side]

    # Rz beyond 1/gm2 moves the zero into the left half plane, to zero_ratio times gm1/Cc
    set rz [expr {1.0 / $gm2 + 1.0 / ($zero_ratio * $gm1)}]
    dict set design XRZ [dict create kind rppd w [expr {double($resistor_width)}] \
        l [::dewmoc::passives::length_for [dict get $corner res] $temp $resistor_width $rz] b 0]

    # start-up leg from the budget
    foreach {name entry kind} [list XMS3 $startup_pullup $pmos XMS2 $startup_sense $nmos XMS1 $startup_switch $nmos] {
        lassign $entry w l
        dict set design $name [mos $kind $w $l 1]
    }
    return $design
}
