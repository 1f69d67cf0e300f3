namespace eval ::dewmoc::size {
    # design file entries
    variable entries {
        unit_current 1 finger_width 1 resistor_width 1
        unit_length 1 core_length 1 pair_length 1 mirror_length 1 driver_length 1
        core_fingers 1 core_ratio 1
        pair_gm_id 1 driver_gm_id 1
        startup_pullup 2 startup_sense 2 startup_switch 2
        ugf_target 1 pm_target 1 gain_target 1 idd_target 1 offset_sigma_target 1
        zero_ratio 1 cc_min 1 tail_units_max 1 second_units_min 1 second_units_max 1
    }

    # corners searched first
    variable first_corners {ss_2v7_125 ss_3v6_125_rcfast ff_2v7_125}

    # target units
    variable units {ugf_target MHz pm_target deg gain_target dB idd_target uA}

    variable pi [expr {acos(-1)}]
    variable cache
    array set cache {}
}

# checked design file entries
proc ::dewmoc::size::read {path} {
    variable entries
    set choices [::dewmoc::entries $path "design file" $entries]
    foreach name {core_fingers core_ratio tail_units_max second_units_min second_units_max} {
        if {![string is integer -strict [dict get $choices $name]]} {
            ::dewmoc::refuse "design file $path: $name is '[dict get $choices $name]', not a whole number"
        }
    }
    if {[dict get $choices second_units_min] > [dict get $choices second_units_max]} {
        ::dewmoc::refuse "design file $path: second_units_min of [dict get $choices second_units_min] is over the\
            second_units_max of [dict get $choices second_units_max]"
    }
    return $choices
}

# targets against their locked rows
proc ::dewmoc::size::targets {choices spec} {
    set result [dict create]
    foreach {entry figure bound scale} {
        ugf_target loop.ugf_mhz min 1 pm_target loop.pm_deg min 1 gain_target loop.gain_db min 1
        idd_target op.idd_ua max 1 offset_sigma_target offset.vos_mv max 1
    } {
        # offset.vos_mv has two rows, and the target is held to the sigma one
        set row [expr {$figure eq "offset.vos_mv" ? [sigma_row $spec] : [::dewmoc::spec::row $spec $figure]}]
        set value [expr {double([dict get $choices $entry])}]
        set limit [dict get $row $bound]
        if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
            ::dewmoc::refuse [format "the design file's %s of %g is laxer than the %s of %g that row %s locks" \
                $entry $value [expr {$bound eq "min" ? "minimum" : "maximum"}] $limit [dict get $row name]]
        }
        dict set result $entry [dict create value $value row [dict get $row name] bound $bound]
    }
    return $result
}

proc ::dewmoc::size::sigma_row {spec} {
    foreach row [dict get $spec spec] {
        if {[dict get $row figure] eq "offset.vos_mv" && [dict exists $row statistic] && [dict get $row statistic] eq "sigma"} {
            return $row
        }
    }
    ::dewmoc::refuse "the specification has no sigma row of offset.vos_mv"
}

# the kit's mismatch coefficients of one device: vt (V um), factor (um) and the absolute width and length (um)
proc ::dewmoc::size::mismatch {kind} {
    variable cache
    if {[info exists cache(mismatch,$kind)]} {
        return $cache(mismatch,$kind)
    }
    set file sg13g2_moshv_mismatch.lib
    set body [::dewmoc::passives::text $file]
    set device [string map {sg13_hv_ sg13g2_hv_} $kind]
    set result [dict create]
    foreach {name key scale} {vt delvto 1.0 factor factuo 1.0 width dw 1e6 length dl 1e6} {
        set value [::dewmoc::passives::number $file $body "\\.param\\s+${device}_${key}_mm\\s*=\\s*(\\S+)" "${device}_${key}_mm"]
        dict set result $name [expr {$value * $scale}]
    }
    set cache(mismatch,$kind) $result
}

# predicted offset sigma in V
proc ::dewmoc::size::offset_sigma {design evaluation} {
    set state [dict get $evaluation state]
    set params [dict get $evaluation params]
    set gm1 [dict get $params gm1]
    set half [expr {[dict get $evaluation currents tail] / 2}]
    set mir [dict get $evaluation voltages mir]
    set gm3 [dict get [::dewmoc::circuit::point $state XMN3 $mir $mir] gm]

    # both matched pairs
    set sum 0.0
    foreach {name transfer} [list XMP5 1.0 XMN3 [expr {$gm3 / $gm1}]] {
        set device [dict get $design $name]
        set coefficients [mismatch [dict get $device kind]]
        set area [expr {[dict get $device w] * [dict get $device l]}]
        set vt [expr {$transfer * [dict get $coefficients vt] / sqrt($area)}]
        set factor [expr {[dict get $coefficients factor] / sqrt($area)}]
        set size [expr {hypot([dict get $coefficients width] / [dict get $device w], [dict get $coefficients length] / [dict get $device l])}]
        set current [expr {$half / $gm1 * hypot($factor, $size)}]
        set sum [expr {$sum + 2 * ($vt * $vt + $current * $current)}]
    }
    expr {sqrt($sum)}
}

proc ::dewmoc::size::corner_list {spec names} {
    lmap name $names {::dewmoc::spec::corner $spec $name}
}

# worst figure of each target over some corners, where a corner that cannot be solved is a miss
proc ::dewmoc::size::judge {design spec corners targets} {
    set worst [dict create ugf_target inf pm_target inf gain_target inf idd_target 0.0]
    set where [dict create]
    set evaluations [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {[catch {::dewmoc::circuit::evaluate $design $corner} evaluation options]} {
            ::dewmoc::report::refusal $evaluation $options
            return [dict create met 0 reason "corner $name: $evaluation" worst $worst where $where evaluations $evaluations]
        }
        dict set evaluations $name $evaluation
        set figures [::dewmoc::report::figures $evaluation]
        foreach {entry figure} {ugf_target loop.ugf_mhz pm_target loop.pm_deg gain_target loop.gain_db idd_target op.idd_ua} {
            set value [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : {}}]
            if {$value eq {}} {
                return [dict create met 0 reason "corner $name: no single crossover" worst $worst where $where evaluations $evaluations]
            }
            set bound [dict get $targets $entry bound]
            if {($bound eq "min" && $value < [dict get $worst $entry]) || ($bound eq "max" && $value > [dict get $worst $entry])} {
                dict set worst $entry $value
                dict set where $entry $name
            }
        }
    }

    # missed targets
    set met 1
    set misses {}
    foreach entry {ugf_target pm_target gain_target idd_target} {
        set target [dict get $targets $entry]
        set value [dict get $worst $entry]
        if {([dict get $target bound] eq "min" && $value < [dict get $target value])
            || ([dict get $target bound] eq "max" && $value > [dict get $target value])} {
            set met 0
            lappend misses $entry
        }
    }
    dict create met $met misses $misses worst $worst where $where evaluations $evaluations
}

# design for units and Cc
proc ::dewmoc::size::build {choices spec tail_units second_units cc mirror} {
    dict with choices {}
    set budget [dict create branch_current $unit_current tail_current [expr {$tail_units * $unit_current}] \
        second_current [expr {$second_units * $unit_current}] \
        gm1 [expr {$pair_gm_id * $tail_units * $unit_current / 2.0}] \
        gm2 [expr {$driver_gm_id * $second_units * $unit_current}] \
        cc $cc zero_ratio $zero_ratio finger_width $finger_width unit_length $unit_length core_length $core_length \
        core_fingers $core_fingers core_ratio $core_ratio pair_length $pair_length driver_length $driver_length \
        mirror $mirror resistor_width $resistor_width \
        startup_pullup $startup_pullup startup_sense $startup_sense startup_switch $startup_switch]
    snap [::dewmoc::budget::design $budget $spec]
}

# mirror matched to the driver's gate voltage at tt, as width, length, fingers and sigma (mV)
proc ::dewmoc::size::match_mirror {choices spec design targets} {
    set corner [::dewmoc::spec::corner $spec tt]
    set vcm [expr {double([dict get $corner params vcm])}]
    set state [dict create design $design process [dict get $corner process] \
        temp [::dewmoc::circuit::table_temp [dict get $corner temp]] vdd [dict get $corner vdd]]

    # driver gate voltage
    set unit [dict get $choices unit_current]
    set half [expr {[dict get $design XMP3 ng] * $unit / 2.0}]
    set second [expr {[dict get $design XMP6 ng] * $unit}]
    set gate [::dewmoc::circuit::gate_voltage $state XMN5 $second $vcm]

    # lengths from mirror_length up
    set lengths [lmap l [::dewmoc::tables::lengths sg13_hv_nmos [dict get $state process] [dict get $state temp]] {
        expr {$l >= [dict get $choices mirror_length] - 1e-9 ? $l : [continue]}
    }]
    if {[llength $lengths] == 0} {
        ::dewmoc::refuse "the device tables hold no nmos length of [dict get $choices mirror_length] um or more for the mirror"
    }

    # shortest length that meets
    set target [dict get $targets offset_sigma_target value]
    set best {}
    foreach l $lengths {
        set density [dict get [::dewmoc::tables::point sg13_hv_nmos [dict get $state process] [dict get $state temp] \
            $l $gate $gate 0.0] id_w]
        set width [expr {$half / $density}]
        set fingers [expr {max(1, int(ceil($width / [dict get $choices finger_width])))}]
        set width [::dewmoc::budget::finger_grid sg13_hv_nmos $width $fingers]
        set trial $design
        foreach name {XMN3 XMN4} {
            dict set trial $name [::dewmoc::budget::mos sg13_hv_nmos $width $l $fingers]
        }
        set evaluation [::dewmoc::circuit::evaluate $trial $corner]
        set sigma [expr {[offset_sigma $trial $evaluation] * 1e3}]
        set best [list $width $l $fingers $sigma]
        if {$sigma <= $target} {
            return $best
        }
    }
    ::dewmoc::refuse [format "offset_sigma: the target of %g mV is out of reach with a matched mirror; the best is %.3f mV with the mirror at l %g um" \
        $target [lindex $best 3] [lindex $best 1]]
}

# Cc that puts the worst crossover of the corners on the target, within 1 percent above it, never under cc_min
proc ::dewmoc::size::place_cc {choices spec corners targets tail_units second_units mirror} {
    variable pi
    set target [dict get $targets ugf_target value]
    set floor [expr {[dict get $choices cc_min] * 1e-12}]
    set gm1 [expr {[dict get $choices pair_gm_id] * $tail_units * [dict get $choices unit_current] / 2.0}]

    # start with gm1 / (2 pi Cc) at 1.4 times the target, since the worst corner's crossover falls below that
    # estimate; the steps below correct the guess
    set cc [expr {max($floor, $gm1 / (2 * $pi * $target * 1e6 * 1.4))}]

    # steps on the worst crossover
    for {set step 0} {$step < 8} {incr step} {
        set design [build $choices $spec $tail_units $second_units $cc $mirror]
        set judged [judge $design $spec $corners $targets]
        set ugf [dict get $judged worst ugf_target]

        # done or stuck
        if {$ugf eq "inf" || ![dict exists $judged where ugf_target]} {
            break
        }
        if {$ugf >= $target && $ugf <= 1.01 * $target} {
            break
        }
        if {$ugf < $target && $cc <= $floor * 1.0000001} {
            break
        }

        # aim half a percent high, because the crossover falls a little slower than 1/Cc
        set cc [expr {max($floor, $cc * $ugf / ($target * 1.005))}]
    }
    dict create design $design judged $judged cc $cc
}

# mirror first, then Cc
proc ::dewmoc::size::candidate {choices spec corners targets tail_units second_units} {
    set floor [expr {[dict get $choices cc_min] * 1e-12}]
    # a stand-in mirror (w 4 um, l 10 um, one finger) holds the place until match_mirror sizes it
    set design [build $choices $spec $tail_units $second_units $floor {4 10 1}]
    lassign [match_mirror $choices $spec $design $targets] width length fingers sigma
    set placed [place_cc $choices $spec $corners $targets $tail_units $second_units [list $width $length $fingers]]
    dict set placed tail_units $tail_units
    dict set placed second_units $second_units
    dict set placed sigma $sigma
    return $placed
}

# met except supply current
proc ::dewmoc::size::loop_met {judged} {
    expr {![dict exists $judged reason] && [llength [lsearch -all -inline -not [dict get $judged misses] idd_target]] == 0}
}

# fewest units that meet the targets, trying one tail unit more because it may need fewer second-stage units
proc ::dewmoc::size::search {choices spec} {
    variable first_corners
    set targets [targets $choices $spec]

    # first corners that exist
    set known [lmap corner [::dewmoc::spec::corners $spec] {dict get $corner name}]
    set names [lmap name $first_corners {expr {$name in $known ? $name : [continue]}}]
    if {[llength $names] == 0} {
        set names [lrange $known 0 0]
    }

    # rounds of corners
    set most [dict get $choices second_units_max]
    for {set round 0} {$round < 4} {incr round} {
        set corners [corner_list $spec $names]
        set chosen {}
        set records {}
        set tried 0

        # fewest tail units
        for {set tail_units 1} {$tail_units <= [dict get $choices tail_units_max]} {incr tail_units} {
            if {[catch {candidate $choices $spec $corners $targets $tail_units $most} top options]} {
                lappend records [dict create tail_units $tail_units second_units $most \
                    reason [::dewmoc::report::refusal $top $options]]
                continue
            }
            lappend records [outcome $top]
            if {![loop_met [dict get $top judged]]} {
                continue
            }

            # fewest second-stage units
            set low [expr {[dict get $choices second_units_min] - 1}]
            set high $most
            set found $top
            while {$high - $low > 1} {
                set middle [expr {($low + $high) / 2}]
                if {[catch {candidate $choices $spec $corners $targets $tail_units $middle} trial options]} {
                    lappend records [dict create tail_units $tail_units second_units $middle \
                        reason [::dewmoc::report::refusal $trial $options]]
                    set low $middle
                    continue
                }
                lappend records [outcome $trial]
                if {[loop_met [dict get $trial judged]]} {
                    set high $middle
                    set found $trial
                } else {
                    set low $middle
                }
            }

            # least supply current
            if {[dict get $found judged met]} {
                set idd [dict get $found judged worst idd_target]
                if {$chosen eq {} || $idd < [dict get $chosen judged worst idd_target]} {
                    set chosen $found
                } else {
                    break
                }
            }
            incr tried
            if {$tried == 2} {
                break
            }
        }
        if {$chosen eq {}} {
            refuse_best $targets $records
        }

        # judge at every locked corner, and run again with any corner that binds added
        set all [judge [dict get $chosen design] $spec [::dewmoc::spec::corners $spec] $targets]
        if {[dict get $all met]} {
            dict set chosen judged $all
            dict set chosen targets $targets
            dict set chosen corners $names
            return $chosen
        }
        set added 0
        dict for {entry corner} [dict get $all where] {
            if {$corner ni $names} {
                lappend names $corner
                set added 1
            }
        }
        if {!$added} {
            ::dewmoc::refuse "the search met its targets at [join $names {, }] yet misses [join [dict get $all misses] {, }] at all corners"
        }
    }
    ::dewmoc::refuse "the search did not settle on its corners in 4 rounds"
}

# unit counts and worst figures of a candidate, or the reason it is unsolved
proc ::dewmoc::size::outcome {placed} {
    set judged [dict get $placed judged]
    set result [dict create tail_units [dict get $placed tail_units] second_units [dict get $placed second_units]]
    if {[dict exists $judged reason]} {
        dict set result reason [dict get $judged reason]
    } else {
        dict set result worst [dict get $judged worst]
        dict set result where [dict get $judged where]
    }
    return $result
}

proc ::dewmoc::size::meets {target value} {
    if {[dict get $target bound] eq "min"} {
        return [expr {$value >= [dict get $target value]}]
    }
    expr {$value <= [dict get $target value]}
}

# missed targets, in order
proc ::dewmoc::size::missed {targets entries outcome} {
    lmap entry $entries {
        expr {[meets [dict get $targets $entry] [dict get $outcome worst $entry]] ? [continue] : $entry}
    }
}

# outcome with the best worst figure of one target, the first of equals
proc ::dewmoc::size::best_of {targets entry outcomes} {
    set bound [dict get $targets $entry bound]
    set chosen {}
    foreach outcome $outcomes {
        set value [dict get $outcome worst $entry]
        if {$chosen eq {}} {
            set chosen $outcome
            continue
        }
        set held [dict get $chosen worst $entry]
        if {($bound eq "min" && $value > $held) || ($bound eq "max" && $value < $held)} {
            set chosen $outcome
        }
    }
    return $chosen
}

proc ::dewmoc::size::reached {entry outcome} {
    variable units
    format "%.4g %s at %s, with %d tail and %d second-stage units" [dict get $outcome worst $entry] [dict get $units $entry] \
        [dict get $outcome where $entry] [dict get $outcome tail_units] [dict get $outcome second_units]
}

proc ::dewmoc::size::asked {targets entry} {
    variable units
    format "%s (%g %s)" [dict get $targets $entry row] [dict get $targets $entry value] [dict get $units $entry]
}

proc ::dewmoc::size::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# refusal naming the row that stopped the search, its best figure, and the design and corner that reached it
proc ::dewmoc::size::refuse_best {targets outcomes} {
    set solved [lmap outcome $outcomes {expr {[dict exists $outcome reason] ? [continue] : $outcome}}]
    if {[llength $solved] == 0} {
        set text "no design of the search could be sized"
        if {[llength $outcomes]} {
            set last [lindex $outcomes end]
            append text [format "; the last, with %d tail and %d second-stage units, was refused: %s" \
                [dict get $last tail_units] [dict get $last second_units] [dict get $last reason]]
        }
        ::dewmoc::refuse $text
    }

    # name the supply current alone only once some design met the loop rows, because the search holds those first.
    # Name a conflict among the loop rows on the gain or the margin, because Cc is placed for the crossover on every
    # candidate.
    set loop {ugf_target pm_target gain_target}
    set rows [list {*}$loop idd_target]
    if {[llength [meeting_all $targets $loop $solved]] == 0} {
        set text [stopped $targets $solved {gain_target pm_target ugf_target} $loop]
        if {[llength [meeting_all $targets idd_target $solved]] == 0} {
            append text [format "; no design met %s either, the best being %s" [asked $targets idd_target] \
                [reached idd_target [best_of $targets idd_target $solved]]]
        }
    } else {
        set text [stopped $targets $solved idd_target $rows]
    }
    ::dewmoc::refuse $text
}

# outcomes meeting all entries
proc ::dewmoc::size::meeting_all {targets entries outcomes} {
    lmap outcome $outcomes {expr {[llength [missed $targets $entries $outcome]] ? [continue] : $outcome}}
}

proc ::dewmoc::size::fewest {misses} {
    tcl::mathfunc::min inf {*}[lmap missed $misses {expr {[llength $missed] ? [llength $missed] : [continue]}}]
}

# the text of a refusal for the first of order that no design met, or else for the first that the designs with
# the fewest misses within scope miss, with the rows it conflicts with
proc ::dewmoc::size::stopped {targets solved order scope} {
    variable units
    # targets no design met
    set unmet [lmap entry $order {expr {[llength [meeting_all $targets $entry $solved]] ? [continue] : $entry}}]
    if {[llength $unmet]} {
        set entry [lindex $unmet 0]
        set text [format "%s: %g %s cannot be met by any design the search tried; the best reached is %s" \
            [dict get $targets $entry row] [dict get $targets $entry value] [dict get $units $entry] \
            [reached $entry [best_of $targets $entry $solved]]]
        foreach other [lrange $unmet 1 end] {
            append text [format "; no design met %s either, the best being %s" [asked $targets $other] \
                [reached $other [best_of $targets $other $solved]]]
        }
        return $text
    }

    # leave out designs that missed nothing within scope, because the search chose them or passed them over for less current
    set misses [lmap outcome $solved {missed $targets $scope $outcome}]
    set fewest [fewest $misses]
    foreach entry $order {
        set pool {}
        foreach outcome $solved missed $misses {
            if {[llength $missed] == $fewest && $entry in $missed} {
                lappend pool $outcome
            }
        }
        if {[llength $pool]} {
            break
        }
    }

    # conflicting rows
    set meeting [lmap missed $misses {expr {$entry in $missed ? [continue] : $missed}}]
    set least [fewest $meeting]
    set conflicts [concat {*}[lmap missed $meeting {expr {[llength $missed] == $least ? $missed : [continue]}}]]
    set names [lmap other $scope {expr {$other in $conflicts ? [dict get $targets $other row] : [continue]}}]

    # rows the whole pool met
    set held [lmap other $scope {
        expr {$other ne $entry && [llength [meeting_all $targets $other $pool]] == [llength $pool] ? [dict get $targets $other row] : [continue]}
    }]
    set among [expr {[llength $held] ? "met [words $held]" : "missed $fewest targets each"}]
    format "%s: %g %s cannot be met together with %s: designs the search tried met each, none met %s; among the\
        designs that %s the best reached is %s" \
        [dict get $targets $entry row] [dict get $targets $entry value] [dict get $units $entry] [words $names] \
        [expr {[llength $names] == 1 ? "both" : "all of them"}] $among [reached $entry [best_of $targets $entry $pool]]
}

# a size in um on the 5 nm grid, as spice writes it
proc ::dewmoc::size::microns {value} {
    set text [format %.3f [expr {round($value / 0.005) * 0.005}]]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

# sizes snapped to 5 nm
proc ::dewmoc::size::snap {design} {
    dict for {name device} $design {
        foreach key {w l} {
            dict set design $name $key [expr {round([dict get $device $key] / 0.005) * 0.005}]
        }
    }
    return $design
}

proc ::dewmoc::size::netlist_text {design command} {
    set lines [list "** written by $command; regenerate it, do not edit" \
        ".subckt miller_opamp [join $::dewmoc::circuit::ports]" "*.PININFO INP:I INN:I OUT:O VDD:B VSS:B"]
    dict for {name entry} $::dewmoc::circuit::topology {
        lassign $entry nodes kind
        set device [dict get $design $name]
        set line "$name [join $nodes] $kind w=[microns [dict get $device w]] l=[microns [dict get $device l]]"
        switch -- $kind {
            sg13_hv_nmos - sg13_hv_pmos {
                append line " ng=[dict get $device ng] m=1"
            }
            rppd {
                append line " m=1 b=[dict get $device b]"
            }
            default {
                append line " m=1"
            }
        }
        lappend lines $line
    }
    lappend lines .ends
    join $lines \n
}

# a start-up leg that leaks into pbias moves the core, most at the fast cold corners where XMS3 is strongest
proc ::dewmoc::size::startup_check {evaluation} {
    set corner [dict get $evaluation corner]
    # both currents readable
    foreach {key what} {leak "the start-up leg's leak" branch "the core's branch current"} {
        if {![dict exists $evaluation currents $key]} {
            ::dewmoc::refuse "corner $corner: the evaluation gives no $key current, so the start-up leg cannot be checked"
        }
        set value [dict get $evaluation currents $key]
        if {![::dewmoc::tables::is_number $value]} {
            ::dewmoc::refuse "corner $corner: $what is '$value', not a number"
        }
    }

    # leak against the branch
    set leak [dict get $evaluation currents leak]
    set branch [dict get $evaluation currents branch]
    if {$branch <= 0} {
        ::dewmoc::refuse "corner $corner: the core's branch current is $branch A, so the leak has nothing to be weighed against"
    }
    if {$leak > 0.01 * $branch} {
        ::dewmoc::refuse [format "corner %s: the start-up leg leaks %.3g uA into pbias, %.1f percent of the core's\
            %.3g uA, because XMS2 cannot hold su against XMS3; widen startup_sense" \
            $corner [expr {$leak * 1e6}] [expr {100 * $leak / $branch}] [expr {$branch * 1e6}]]
    }
}

# predictions at every locked corner
proc ::dewmoc::size::predictions {design spec} {
    set result [dict create]
    foreach corner [::dewmoc::spec::corners $spec] {
        set name [dict get $corner name]
        set evaluation [::dewmoc::circuit::evaluate $design $corner]
        startup_check $evaluation
        set figures [::dewmoc::report::figures $evaluation]
        dict set figures su_v [dict get $evaluation voltages su]
        dict set figures mir_v [dict get $evaluation voltages mir]
        dict set figures n1_v [dict get $evaluation voltages n1]

        # input range
        set range [::dewmoc::circuit::input_range $design $corner]
        foreach side {low high} {
            if {[dict exists $range $side]} {
                dict set figures cmrr.range_${side}_v [dict get $range $side]
                dict set figures cmrr.range_${side}_cause [dict get $range ${side}_cause]
            }
        }

        # offset sigma at tt
        if {$name eq "tt"} {
            dict set figures offset.sigma_mv [expr {[offset_sigma $design $evaluation] * 1e3}]
        }
        dict set result $name $figures
    }
    return $result
}

# unity-gain frequency times the load over the supply current, each at its worst corner, in MHz pF/mA
proc ::dewmoc::size::merit {predictions spec} {
    set ugf inf
    set idd 0.0
    dict for {name figures} $predictions {
        set ugf [expr {min($ugf, [dict get $figures loop.ugf_mhz])}]
        set idd [expr {max($idd, [dict get $figures op.idd_ua])}]
    }
    set load [expr {[dict get [::dewmoc::spec::corner $spec tt] params cload] * 1e12}]
    dict create ugf_mhz $ugf idd_ua $idd merit [expr {$ugf * $load / ($idd * 1e-3)}]
}

# the targets with the least room at the chosen design, which stop the search from going lower in current
proc ::dewmoc::size::binding {chosen} {
    set names {}
    dict for {entry target} [dict get $chosen targets] {
        if {$entry eq "offset_sigma_target"} {
            set value [dict get $chosen sigma]
            set corner tt
        } else {
            set value [dict get $chosen judged worst $entry]
            set corner [dict get $chosen judged where $entry]
        }
        set room [expr {abs($value - [dict get $target value]) / abs([dict get $target value])}]
        lappend names [list $room $entry $value [dict get $target value] $corner]
    }
    lsort -real -index 0 $names
}

proc ::dewmoc::size::sizes_text {chosen predictions spec command} {
    set design [dict get $chosen design]
    set lines [list "# written by $command; regenerate it, do not edit" "" \
        "# devices: name, kind, width and length (um), fingers; Cc and the resistors have no fingers"]

    # device lines
    dict for {name entry} $::dewmoc::circuit::topology {
        set device [dict get $design $name]
        set line [format "device %-5s %-13s %10s %10s" $name [dict get $device kind] \
            [string trimright [microns [dict get $device w]] u] [string trimright [microns [dict get $device l]] u]]
        if {[dict exists $device ng]} {
            append line [format " %3d" [dict get $device ng]]
        }
        lappend lines [string trimright $line]
    }

    # units and Cc
    lappend lines "" "# units of the pmos sources, and the compensation capacitance the search placed" \
        "units tail [dict get $chosen tail_units] second [dict get $chosen second_units]" \
        [format "cc_pf %.4f" [expr {[dict get $chosen cc] * 1e12}]]

    # corner predictions
    lappend lines "" "# predictions at each locked corner: supply current (uA), gain (dB), crossover (MHz), margin (deg)," \
        "# systematic offset (mV), common-mode rejection (dB), input range (V, - where the gain error at vcm is past" \
        "# 0.1 percent, and < or > where the tail leaves the device tables first, so that the edge is only a bound)," \
        "# the mirror and n1 voltages (V), which the matching holds together, and the start-up leg's su (V, 0.100 where" \
        "# it lies under the tables' lowest drain voltage)"
    lappend lines [format "%-18s %8s %7s %7s %6s %7s %6s %6s %6s %6s %6s %6s" corner idd_ua gain_db ugf_mhz pm_deg vos_mv cmrr_db low_v high_v mir_v n1_v su_v]
    dict for {name figures} $predictions {
        set cells [list $name]
        foreach {figure format} {op.idd_ua %.2f loop.gain_db %.2f loop.ugf_mhz %.3f loop.pm_deg %.2f offset.vos_mv %.3f
            cmrr.cmrr_db %.1f cmrr.range_low_v %.3f cmrr.range_high_v %.3f mir_v %.3f n1_v %.3f su_v %.3f} {
            # format outside expr, which would turn 0.260 back into 0.26
            if {[dict exists $figures $figure]} {
                set cell [format $format [dict get $figures $figure]]
                if {[regexp {^cmrr\.range_(low|high)_v$} $figure -> side]
                    && [dict get $figures cmrr.range_${side}_cause] eq "tables"} {
                    set cell [expr {$side eq "low" ? "<" : ">"}]$cell
                }
                lappend cells $cell
            } else {
                lappend cells -
            }
        }
        lappend lines [format "%-18s %8s %7s %7s %6s %7s %6s %6s %6s %6s %6s %6s" {*}$cells]
    }

    # offset sigma and merit
    set sigma [dict get $predictions tt offset.sigma_mv]
    set merit [merit $predictions $spec]
    lappend lines "" "# offset sigma at tt from the kit's mismatch coefficients (mV), and the figure of merit: the worst" \
        "# crossover times the load over the worst supply current (MHz pF/mA)" \
        [format "offset_sigma_mv %.3f" $sigma] \
        [format "merit %.1f (crossover %.3f MHz, supply current %.2f uA)" [dict get $merit merit] [dict get $merit ugf_mhz] [dict get $merit idd_ua]]

    # targets by room
    lappend lines "" "# targets by the room left at their worst corner; the first binds"
    foreach entry [binding $chosen] {
        lassign $entry room name value target corner
        lappend lines [format "target %-20s %10.4g against %-8g at %-18s room %.1f %%" $name $value $target $corner [expr {$room * 100}]]
    }
    join $lines \n
}

# read every table of the locked corners first, so that a missing one is not taken for a target out of reach
proc ::dewmoc::size::check_tables {spec} {
    set folder $::dewmoc::tables::folder
    if {![file isdirectory $folder]} {
        ::dewmoc::refuse "the device tables folder $folder is not there"
    }
    foreach corner [::dewmoc::spec::corners $spec] {
        if {[catch {
            set temp [::dewmoc::circuit::table_temp [dict get $corner temp]]
            foreach device $::dewmoc::tables::devices {
                ::dewmoc::tables::table $device [dict get $corner process] $temp
            }
        } message options]} {
            ::dewmoc::report::refusal $message $options
            ::dewmoc::refuse "corner [dict get $corner name]: $message"
        }
    }
}

proc ::dewmoc::size::temporary {path} {
    return $path.[pid].part
}

proc ::dewmoc::size::reason {message options} {
    set code [dict get $options -errorcode]
    expr {[lindex $code 0] eq "POSIX" ? [lindex $code 2] : $message}
}

# paths the tool may replace: no folder, each in a folder that takes a new file, and no path given twice
proc ::dewmoc::size::check_outputs {outputs} {
    set seen {}
    foreach {path what} $outputs {
        set name [file normalize $path]
        if {[dict exists $seen $name]} {
            ::dewmoc::refuse "the [dict get $seen $name] and the $what are both $path"
        }
        dict set seen $name $what
        if {[file isdirectory $path]} {
            ::dewmoc::refuse "$what $path is a folder"
        }
        set folder [file dirname $name]
        if {![file isdirectory $folder]} {
            ::dewmoc::refuse "$what $path cannot be written: there is no folder $folder"
        }

        # probe with a real file, because file writable holds for root in any folder
        set probe [temporary $path]
        if {[catch {close [open $probe {WRONLY CREAT EXCL}]} message options]} {
            ::dewmoc::refuse "$what $path cannot be written: folder $folder takes no new file ([reason $message $options])"
        }
        file delete $probe
    }
}

# stage each text beside its file and rename at the end, so that a failure changes no file and leaves no temporary
proc ::dewmoc::size::write_files {files} {
    set staged {}
    foreach {path text} $files {
        set temporary [temporary $path]
        if {[catch {open $temporary {WRONLY CREAT EXCL}} handle options]} {
            discard $staged
            ::dewmoc::refuse "$path cannot be written: [reason $handle $options]"
        }
        lappend staged $temporary $path
        if {[catch {
            puts $handle $text
            close $handle
        } message options]} {
            catch {close $handle}
            discard $staged
            ::dewmoc::refuse "$path cannot be written: [reason $message $options]"
        }
    }
    commit $staged
}

proc ::dewmoc::size::discard {staged} {
    foreach {temporary path} $staged {
        file delete $temporary
    }
}

# rename the temporaries onto their files, keeping a copy of each old file to put back if a later rename fails
proc ::dewmoc::size::commit {staged} {
    # copies of the old files
    set kept {}
    foreach {temporary path} $staged {
        if {![file exists $path]} {
            continue
        }
        if {[catch {file copy -force $path $path.[pid].old} message options]} {
            set why [reason $message $options]
            file delete {*}[dict values $kept]
            discard $staged
            ::dewmoc::refuse "$path cannot be kept aside: $why"
        }
        dict set kept $path $path.[pid].old
    }

    # renames, undone on a failure
    set done {}
    foreach {temporary path} $staged {
        if {[catch {file rename -force $temporary $path} message options]} {
            set why [reason $message $options]
            foreach replaced $done {
                if {[dict exists $kept $replaced]} {
                    file rename -force [dict get $kept $replaced] $replaced
                } else {
                    file delete $replaced
                }
            }
            file delete {*}[dict values $kept]
            discard $staged
            ::dewmoc::refuse "$path cannot be replaced: $why"
        }
        lappend done $path
    }
    file delete {*}[dict values $kept]
}
