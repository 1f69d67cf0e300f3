namespace eval ::dewmoc::report {
    variable pi [expr {acos(-1)}]
    # predicted figures, bench names
    variable predicted {loop.gain_db loop.ugf_mhz loop.pm_deg op.idd_ua}
}

# a corner's figures in bench units, from the loop with the first stage's roots
# a figure the loop cannot give (no single crossover, a margin outside 0 to 180) is left out
proc ::dewmoc::report::figures {evaluation} {
    set margin [dict get $evaluation loop]
    set result [dict create loop.gain_db [dict get $margin gain_db] op.idd_ua [expr {[dict get $evaluation idd] * 1e6}]]
    if {[dict exists $margin ugf_hz]} {
        dict set result loop.ugf_mhz [expr {[dict get $margin ugf_hz] / 1e6}]
    }
    if {[dict exists $margin pm_deg]} {
        dict set result loop.pm_deg [dict get $margin pm_deg]
    }

    # first-stage offset and cmrr
    if {[dict exists $evaluation first_stage]} {
        set stage [dict get $evaluation first_stage]
        dict set result offset.vos_mv [expr {[dict get $stage offset] * 1e3}]
        dict set result cmrr.cmrr_db [expr {20 * log10([dict get $stage rejection])}]
    }
    return $result
}

# the pair with least slack as {corner value met}, where a missing value is worst of all
proc ::dewmoc::report::worst {pairs row} {
    if {[llength $pairs] == 0} {
        ::dewmoc::refuse "no values to pick the worst of for [dict get $row name]"
    }
    set chosen {}
    set least {}
    foreach pair $pairs {
        lassign $pair corner value
        if {$value eq {}} {
            return [list $corner {} 0]
        }

        # slack to the nearer bound
        set slack inf
        if {[dict exists $row min]} {
            set slack [expr {min($slack, $value - [dict get $row min])}]
        }
        if {[dict exists $row max]} {
            set slack [expr {min($slack, [dict get $row max] - $value)}]
        }
        if {$slack eq "inf"} {
            ::dewmoc::refuse "row [dict get $row name] has neither min nor max"
        }

        if {$least eq {} || $slack < $least} {
            set least $slack
            set chosen [list $corner $value]
        }
    }
    lappend chosen [expr {$least >= 0}]
}

proc ::dewmoc::report::evaluate_all {design spec} {
    set results [dict create]
    foreach corner [::dewmoc::spec::corners $spec] {
        dict set results [dict get $corner name] [::dewmoc::circuit::evaluate $design $corner]
    }
    return $results
}

# worst corner per predicted row
proc ::dewmoc::report::rows {spec results} {
    variable predicted
    set summary {}
    foreach figure $predicted {
        set row [::dewmoc::spec::row $spec $figure]
        set pairs {}
        dict for {corner evaluation} $results {
            set values [figures $evaluation]
            lappend pairs [list $corner [expr {[dict exists $values $figure] ? [dict get $values $figure] : {}}]]
        }
        lassign [worst $pairs $row] corner value met
        lappend summary [dict create row [dict get $row name] figure $figure corner $corner value $value met $met \
            limit [limit_text $row]]
    }
    return $summary
}

proc ::dewmoc::report::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    join $parts ", "
}

# worst corners per planted fault
proc ::dewmoc::report::faults {design spec {clean {}}} {
    set rows [dict create pm [::dewmoc::spec::row $spec loop.pm_deg] ugf [::dewmoc::spec::row $spec loop.ugf_mhz] \
        gain [::dewmoc::spec::row $spec loop.gain_db]]
    set summary {}
    foreach fault {clean cc_area_halved second_stage_halved} {
        # reuse the clean results when given, since evaluating the corners takes a while
        if {$fault eq "clean" && $clean ne {}} {
            set results $clean
        } else {
            set variant [expr {$fault eq "clean" ? $design : [::dewmoc::circuit::variant $design $fault]}]
            set results [evaluate_all $variant $spec]
        }

        # worst corner of each row
        set pairs [dict create pm {} ugf {} gain {}]
        dict for {corner evaluation} $results {
            set values [figures $evaluation]
            foreach {key figure} {pm loop.pm_deg ugf loop.ugf_mhz gain loop.gain_db} {
                dict lappend pairs $key [list $corner [expr {[dict exists $values $figure] ? [dict get $values $figure] : {}}]]
            }
        }
        set entry [dict create fault $fault failing {}]
        foreach key {pm ugf gain} {
            lassign [worst [dict get $pairs $key] [dict get $rows $key]] corner value met
            dict set entry $key $value
            dict set entry ${key}_corner $corner
            dict set entry ${key}_met $met
            if {!$met} {
                dict lappend entry failing [dict get $rows $key name]
            }
        }
        lappend summary $entry
    }
    return $summary
}

# refusals only, others rethrown
proc ::dewmoc::report::refusal {message options} {
    if {[lrange [dict get $options -errorcode] 0 1] ne {DEWMOC REFUSED}} {
        return -options $options $message
    }
    return $message
}

proc ::dewmoc::report::hz {w} {
    variable pi
    expr {abs($w) / (2 * $pi)}
}

proc ::dewmoc::report::root_text {root} {
    lassign $root re im
    if {$im == 0} {
        return [format "%.4g Hz" [hz $re]]
    }
    format "(%.4g %+.4gj) Hz" [expr {$re / (2 * acos(-1))}] [expr {$im / (2 * acos(-1))}]
}

proc ::dewmoc::report::corner_text {corner evaluation} {
    set lines {}
    set currents [dict get $evaluation currents]
    set voltages [dict get $evaluation voltages]
    set params [dict get $evaluation params]
    set exact [dict get $evaluation exact]
    set approximate [dict get $evaluation approximate]
    set separation [dict get $evaluation separation]
    set margin [dict get $evaluation margin]

    # corner, bias, nodes and model
    lappend lines [format "%s: %s, %.2f V, %g C, res %s, cap %s" [dict get $corner name] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]
    lappend lines [format "  bias      I_B %.3f uA, Rb %.3f kOhm, idd %.2f uA (core %.2f, tail %.2f, second stage %.2f, start-up %.3f)" \
        [expr {[dict get $currents branch] * 1e6}] [expr {[dict get $evaluation rb] / 1e3}] [expr {[dict get $evaluation idd] * 1e6}] \
        [expr {[dict get $evaluation idd] * 1e6 - ([dict get $currents tail] + [dict get $currents second] + [dict get $currents startup]) * 1e6}] \
        [expr {[dict get $currents tail] * 1e6}] [expr {[dict get $currents second] * 1e6}] [expr {[dict get $currents startup] * 1e6}]]
    lappend lines [format "  nodes     nbias %.3f, pbias %.3f, src %.3f, tail %.3f, mir %.3f, n1 %.3f V" \
        [dict get $voltages nbias] [dict get $voltages pbias] [dict get $voltages src] [dict get $voltages tail] \
        [dict get $voltages mir] [dict get $voltages n1]]
    lappend lines [format "  model     gm1 %.2f uS, go1 %.4f uS, gm2 %.4f mS, go2 %.3f uS, C1 %.1f fF, CL %.3f pF, Cc %.4f pF, Rz %.3f kOhm" \
        [expr {[dict get $params gm1] * 1e6}] [expr {[dict get $params go1] * 1e6}] [expr {[dict get $params gm2] * 1e3}] \
        [expr {[dict get $params go2] * 1e6}] [expr {[dict get $params c1] * 1e15}] [expr {[dict get $params cl] * 1e12}] \
        [expr {[dict get $params cc] * 1e12}] [expr {[dict get $params rz] / 1e3}]]

    # exact and approximate roots
    lassign [dict get $exact poles] p1 p2 p3
    set zero [lindex [dict get $exact zeros] 0]
    lappend lines [format "  exact     p1 %s, p2 %s, p3 %s, zero %s (%s half plane)" [root_text $p1] [root_text $p2] \
        [root_text $p3] [root_text $zero] [expr {[lindex $zero 0] < 0 ? "left" : "right"}]]
    lappend lines [format "  approx    p1 %.4g Hz, p2 %.4g Hz (Rz left out), p3 %.4g Hz, zero %.4g Hz; Miller capacitance Cc(1 + gm2/go2) %.1f pF" \
        [hz [dict get $approximate p1]] [hz [dict get $approximate p2]] [hz [dict get $approximate p3]] \
        [hz [dict get $approximate zero]] [expr {[dict get $approximate miller_capacitance] * 1e12}]]

    # pole separation
    if {[dict get $separation complex]} {
        lappend lines "  separate  flagged: [dict get $separation reason]"
    } else {
        lappend lines [format "  separate  p2/p1 %.4g, approximations off by %+.2f %% (p1) and %+.2f %% (p2)%s" \
            [dict get $separation ratio] [expr {[dict get $separation p1_error] * 100}] \
            [expr {[dict get $separation p2_error] * 100}] \
            [expr {[dict get $separation flagged] ? ", flagged: [dict get $separation reason]" : ""}]]
    }

    # two-node loop
    set loop [format "  two-node  gain %.2f dB, GBW gm1/(2 pi Cc) %.4f MHz" [dict get $margin gain_db] [expr {[dict get $margin gbw_hz] / 1e6}]]
    if {[dict exists $margin ugf_hz]} {
        append loop [format ", crossover %.4f MHz" [expr {[dict get $margin ugf_hz] / 1e6}]]
    }
    if {[dict exists $margin pm_deg]} {
        append loop [format ", phase margin %.2f deg" [dict get $margin pm_deg]]
    } else {
        append loop ", no phase margin: [dict get $margin reason]"
    }
    lappend lines $loop

    # loop with the first stage
    set with [dict get $evaluation loop]
    set stage [::dewmoc::twonode::first_stage_roots [dict get $evaluation first_stage_transfer]]
    set mirror [format "  stage 1   mirror pole %s, zeros %s; with them" [root_text [lindex [dict get $stage poles] 0]] \
        [join [lmap zero [lsort -command ::dewmoc::twonode::by_size [dict get $stage zeros]] {
            format "%s (%s)" [root_text $zero] [expr {[lindex $zero 0] < 0 ? "left" : "right"}]
        }] " and "]]
    if {[dict exists $with pm_deg]} {
        append mirror [format " crossover %.4f MHz, phase margin %.2f deg" [expr {[dict get $with ugf_hz] / 1e6}] [dict get $with pm_deg]]
    } else {
        append mirror " no phase margin: [dict get $with reason]"
    }
    lappend lines $mirror
    join $lines \n
}

proc ::dewmoc::report::text {design spec source {target {}}} {
    # phase margin target
    if {$target eq {}} {
        set target [dict get [::dewmoc::spec::row $spec loop.pm_deg] min]
    } elseif {![string is double -strict $target]} {
        ::dewmoc::refuse "the phase margin to place for is '$target', not a number"
    }
    # try the target on a dummy loop, so that a bad one is refused before the slow evaluation of the corners
    ::dewmoc::twonode::place_p2 1e6 1.0 $target

    set results [evaluate_all $design $spec]

    # header and devices
    set lines [list "dewmoc report of $source, written by bin/dewmoc report; regenerate it, do not edit" "" "devices"]
    dict for {name device} $design {
        dict with device {}
        switch -- $kind {
            cap_cmim {
                lappend lines [format "  %-5s %-13s w %8.3f um  l %8.3f um" $name $kind $w $l]
            }
            rppd {
                lappend lines [format "  %-5s %-13s w %8.3f um  l %8.3f um  %.1f squares" $name $kind $w $l [expr {$l / $w}]]
            }
            default {
                lappend lines [format "  %-5s %-13s w %8.3f um  l %8.3f um  ng %d" $name $kind $w $l $ng]
            }
        }
    }
    lappend lines ""

    # each corner in full
    foreach corner [::dewmoc::spec::corners $spec] {
        lappend lines [corner_text $corner [dict get $results [dict get $corner name]]] ""
    }

    # worst of each row
    lappend lines "worst corner of each row the tool predicts"
    foreach entry [rows $spec $results] {
        dict with entry {}
        set shown [expr {$value eq {} ? "no figure" : [format %.4g $value]}]
        lappend lines [format "  %-22s %-18s %-10s %-20s %s" $row $limit $shown $corner [expr {$met ? "met" : "missed"}]]
    }

    # p2 placement, Rz left out
    lappend lines "" "p2 placed for a phase margin of $target deg with two poles (1 + A0 cos(phi) = w0^2/(w1 w2)), against the design"
    foreach corner [::dewmoc::spec::corners $spec] {
        set evaluation [dict get $results [dict get $corner name]]
        set params [dict get $evaluation params]
        set without [dict replace $params rz 0.0]
        set separation [::dewmoc::twonode::separation $without]
        if {[dict get $separation flagged]} {
            lappend lines [format "  %-18s not placed: %s" [dict get $corner name] [dict get $separation reason]]
            continue
        }

        # p2 needed for the target
        set approximate [::dewmoc::twonode::approximate $without]
        set a0 [expr {[dict get $params gm1] * [dict get $params gm2] / ([dict get $params go1] * [dict get $params go2])}]
        set actual [expr {-[dict get $approximate p2]}]
        set line [format "  %-18s" [dict get $corner name]]
        if {[catch {::dewmoc::twonode::place_p2 $a0 [expr {-[dict get $approximate p1]}] $target} placed options]} {
            lappend lines "$line not placed: [refusal $placed $options]"
            continue
        }
        append line [format " p2 needed %.4g Hz, design %.4g Hz (%.2f times);" [hz [dict get $placed w2]] [hz $actual] \
            [expr {$actual / [dict get $placed w2]}]]

        # nulling resistor
        if {[catch {::dewmoc::twonode::nulling_resistor $params [dict get $placed w0]} rule options]} {
            append line " no Rz for a zero at w0: [refusal $rule $options]"
        } else {
            set width [dict get $design XRZ w]
            set length [::dewmoc::passives::length_for [dict get $corner res] [dict get $corner temp] $width [dict get $rule rz]]
            append line [format " Rz for a zero at w0 %.3f kOhm (%.1f squares of rppd at w = %g um), design %.3f kOhm" \
                [expr {[dict get $rule rz] / 1e3}] [expr {$length / $width}] $width [expr {[dict get $params rz] / 1e3}]]
        }
        lappend lines $line
    }

    # fault margins
    lappend lines "" "fault margins, worst corner of each"
    foreach entry [faults $design $spec $results] {
        dict with entry {}
        set shown [expr {$pm eq {} ? "no margin" : [format "%.2f deg" $pm]}]
        set crossing [expr {$ugf eq {} ? "no crossover" : [format "%.3f MHz" $ugf]}]
        set names [join $failing { and }]
        if {$fault eq "clean"} {
            set verdict [expr {$failing eq {} ? "all three rows met" : "misses $names"}]
        } else {
            set verdict [expr {$failing eq {} ? "escapes all three rows" : "caught by $names"}]
        }
        lappend lines [format "  %-20s phase margin %-10s at %-18s crossover %-12s at %-18s gain %.2f dB at %-18s %s" \
            $fault $shown $pm_corner $crossing $ugf_corner $gain $gain_corner $verdict]
    }
    join $lines \n
}

# plain lines for scripts
proc ::dewmoc::report::values {design spec} {
    set lines {}
    dict for {corner evaluation} [evaluate_all $design $spec] {
        dict for {figure value} [figures $evaluation] {
            lappend lines "$corner $figure = $value"
        }
    }
    join $lines \n
}
