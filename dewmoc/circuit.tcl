namespace eval ::dewmoc::circuit {
    # topology in netlist order
    variable topology {
        XMP1 {{nbias pbias VDD VDD} sg13_hv_pmos}
        XMP2 {{pbias pbias VDD VDD} sg13_hv_pmos}
        XMN1 {{nbias nbias VSS VSS} sg13_hv_nmos}
        XMN2 {{pbias nbias src VSS} sg13_hv_nmos}
        XRB {{src VSS VSS} rppd}
        XMS3 {{su VSS VDD VDD} sg13_hv_pmos}
        XMS2 {{su nbias VSS VSS} sg13_hv_nmos}
        XMS1 {{pbias su VSS VSS} sg13_hv_nmos}
        XMP3 {{tail pbias VDD VDD} sg13_hv_pmos}
        XMP4 {{mir INN tail tail} sg13_hv_pmos}
        XMP5 {{n1 INP tail tail} sg13_hv_pmos}
        XMN3 {{mir mir VSS VSS} sg13_hv_nmos}
        XMN4 {{n1 mir VSS VSS} sg13_hv_nmos}
        XMP6 {{OUT pbias VDD VDD} sg13_hv_pmos}
        XMN5 {{OUT n1 VSS VSS} sg13_hv_nmos}
        XCC {{cz n1} cap_cmim}
        XRZ {{cz OUT VSS} rppd}
    }
    variable ports {INP INN OUT VDD VSS}

    # spice scale letters
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# spice number to SI
proc ::dewmoc::circuit::spice_number {text} {
    variable scales
    set text [string tolower $text]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa scale]} {
        set factor [expr {$scale eq {} ? 1.0 : [dict get $scales $scale]}]
        return [expr {$mantissa * $factor}]
    }
    return -code error "'$text' is not a spice number"
}

# sizes in um, and each parameter as written into written_name, for a comparison that rounds nothing
proc ::dewmoc::circuit::read_netlist {path {written_name {}}} {
    variable topology
    variable ports
    if {$written_name ne {}} {
        upvar 1 $written_name written
    }
    set written [dict create]

    # netlist text
    if {![file readable $path]} {
        ::dewmoc::refuse "netlist $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # known parameters, whole-number counts
    set known {sg13_hv_nmos {w l ng m} sg13_hv_pmos {w l ng m} rppd {w l m b} cap_cmim {w l m}}
    set counts {ng m b}

    # join continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set design [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # miller_opamp body only
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne "miller_opamp"} {
                continue
            }
            if {[lrange $words 2 end] ne $ports} {
                ::dewmoc::refuse "netlist $path: miller_opamp has ports [lrange $words 2 end], not $ports"
            }
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        # instance against the topology
        set where "netlist $path line $number"
        set name [string toupper [lindex $words 0]]
        if {![dict exists $topology $name]} {
            ::dewmoc::refuse "$where: instance $name is not part of the topology"
        }
        lassign [dict get $topology $name] nodes kind
        set count [llength $nodes]
        if {[lrange $words 1 $count] ne $nodes || [lindex $words [expr {$count + 1}]] ne $kind} {
            ::dewmoc::refuse "$where: $name is '[lrange $words 1 [expr {$count + 1}]]', not '$nodes $kind'"
        }

        # read every parameter, and take counts only as plain whole numbers so that nothing is rounded away
        set values [dict create]
        set given [dict create]
        foreach pair [lrange $words [expr {$count + 2}] end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $pair -> key value]} {
                ::dewmoc::refuse "$where: '$pair' is not a parameter"
            }
            set key [string tolower $key]
            if {$key ni [dict get $known $kind]} {
                set keys [dict get $known $kind]
                ::dewmoc::refuse "$where: $name has a parameter $key, which the tool does not know; a $kind takes [join [lrange $keys 0 end-1] {, }] and [lindex $keys end]"
            }
            if {[dict exists $given $key]} {
                ::dewmoc::refuse "$where: $name gives $key twice"
            }
            if {$key in $counts} {
                if {![regexp {^[0-9]+$} $value]} {
                    ::dewmoc::refuse "$where: $key of $name is '$value', not a whole number in plain digits"
                }
                set parsed [string trimleft $value 0]
                if {$parsed eq {}} {
                    set parsed 0
                }
            } elseif {[catch {spice_number $value} parsed]} {
                ::dewmoc::refuse "$where: $key of $name is $parsed"
            }
            dict set values $key $parsed
            dict set given $key $value
        }

        # every parameter given
        foreach key [dict get $known $kind] {
            if {![dict exists $values $key]} {
                ::dewmoc::refuse "$where: $name has no $key"
            }
        }

        # one instance, positive sizes
        if {[dict get $values m] != 1} {
            ::dewmoc::refuse "$where: $name has m = [dict get $values m]; the tool reads single instances only"
        }
        foreach key {w l ng} {
            if {[dict exists $values $key] && [dict get $values $key] <= 0} {
                ::dewmoc::refuse "$where: $name has no positive $key"
            }
        }

        # round to the picometre in um, so that 30u reads as the table length 30
        set device [dict create kind $kind w [expr {round([dict get $values w] * 1e12) / 1e6}] \
            l [expr {round([dict get $values l] * 1e12) / 1e6}]]
        if {$kind in {sg13_hv_nmos sg13_hv_pmos}} {
            dict set device ng [dict get $values ng]
        }
        if {$kind eq "rppd"} {
            dict set device b [dict get $values b]
        }
        if {[dict exists $design $name]} {
            ::dewmoc::refuse "$where: $name appears twice"
        }
        dict set design $name $device
        foreach key [dict get $known $kind] {
            dict set written $name $key [dict get $given $key]
        }
    }

    # whole topology present
    if {!$found} {
        ::dewmoc::refuse "netlist $path has no .subckt miller_opamp"
    }
    foreach name [dict keys $topology] {
        if {![dict exists $design $name]} {
            ::dewmoc::refuse "netlist $path lacks $name"
        }
    }
    return $design
}

# snap to a swept temperature
proc ::dewmoc::circuit::table_temp {temp} {
    foreach known {-40 27 125} {
        if {abs($temp - $known) < 1e-6} {
            return $known
        }
    }
    ::dewmoc::refuse "the device tables hold -40, 27 and 125 C, not $temp C"
}

# drain current, magnitudes for pmos
proc ::dewmoc::circuit::current {state name vgs vds {vsb 0.0}} {
    set device [dict get $state design $name]
    dict with device {}
    dict get [::dewmoc::tables::device $kind [dict get $state process] [dict get $state temp] \
        $w $l $ng $vgs $vds $vsb] id
}

proc ::dewmoc::circuit::point {state name vgs vds {vsb 0.0}} {
    set device [dict get $state design $name]
    dict with device {}
    ::dewmoc::tables::device $kind [dict get $state process] [dict get $state temp] $w $l $ng $vgs $vds $vsb
}

proc ::dewmoc::circuit::gate_voltage {state name id vds {vsb 0.0}} {
    set device [dict get $state design $name]
    dict with device {}
    ::dewmoc::tables::vgs_for $kind [dict get $state process] [dict get $state temp] $l [expr {$id / $w}] $vds $vsb
}

# diode, iterating vds = vgs
proc ::dewmoc::circuit::diode_voltage {state name id {vsb 0.0}} {
    set voltage 1.0
    for {set step 0} {$step < 50} {incr step} {
        set next [gate_voltage $state $name $id $voltage $vsb]
        if {abs($next - $voltage) < 1e-7} {
            return $next
        }
        set voltage $next
    }
    ::dewmoc::refuse "the diode $name at [format %.4g $id] A did not settle in 50 steps"
}

# constant-gm core at a trial branch current; residual is XMP1's current less XMN1's, zero at the operating point
proc ::dewmoc::circuit::core_residual {state current} {
    set vdd [dict get $state vdd]
    set source [expr {$current * [dict get $state rb]}]
    set leak [expr {[dict exists $state leak] ? [dict get $state leak] : 0.0}]
    set vsg [diode_voltage $state XMP2 [expr {$current + $leak}]]
    set pbias [expr {$vdd - $vsg}]
    set vgs2 [gate_voltage $state XMN2 $current [expr {$pbias - $source}] $source]
    set nbias [expr {$source + $vgs2}]
    set sunk [current $state XMN1 $nbias $nbias]
    set supplied [current $state XMP1 $vsg [expr {$vdd - $nbias}]]
    dict create residual [expr {$supplied - $sunk}] current $current nbias $nbias pbias $pbias \
        src $source vsg $vsg mirror_current $supplied
}

# leak of the start-up leg
proc ::dewmoc::circuit::startup_leg {state nbias pbias} {
    set vdd [dict get $state vdd]
    set lowest 0.1
    set surplus [list apply {{state nbias vdd su} {
        expr {[::dewmoc::circuit::current $state XMS3 $vdd [expr {$vdd - $su}]]
              - [::dewmoc::circuit::current $state XMS2 $nbias $su]}
    }} $state $nbias $vdd]

    # su is clamped at the tables' lowest drain voltage, which overstates the leak
    if {[{*}$surplus $lowest] <= 0} {
        set su $lowest
    } else {
        set low $lowest
        set high [expr {$vdd - $lowest}]
        if {[{*}$surplus $high] > 0} {
            set su $high
        } else {
            # bisection on su
            while {$high - $low > 1e-5} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[{*}$surplus $middle] > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set su [expr {0.5 * ($low + $high)}]
        }
    }
    dict create su $su pullup [current $state XMS3 $vdd [expr {$vdd - $su}]] leak [current $state XMS1 $su $pbias]
}

# core with the start-up leg's leak into pbias, which matters where XMS3 is strong against XMS2
proc ::dewmoc::circuit::solve_biased_core {state} {
    set excess [list apply {{state leak} {
        dict set state leak $leak
        set core [::dewmoc::circuit::solve_core $state]
        set leg [::dewmoc::circuit::startup_leg $state [dict get $core nbias] [dict get $core pbias]]
        list [expr {[dict get $leg leak] - $leak}] [dict merge $core $leg [dict create leak $leak]]
    }} $state]

    # leak negligible
    lassign [{*}$excess 0.0] surplus core
    if {$surplus <= 1e-4 * [dict get $core current]} {
        return [dict replace $core leak $surplus]
    }

    # bisect on the logarithm of the leak rather than stepping, because su is a high-gain node
    set high $surplus
    set low [expr {1e-6 * [dict get $core current]}]
    lassign [{*}$excess $low] surplus core
    if {$surplus <= 0} {
        return $core
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [{*}$excess $middle] surplus core
        if {$surplus > 0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low - 1 < 1e-4} {
            return $core
        }
    }
    ::dewmoc::refuse "bias core: the start-up leg's leak did not settle in 60 steps"
}

proc ::dewmoc::circuit::solve_core {state} {
    # start well under the design current, yet above the leakage of a hot, fast diode
    set low 1e-7
    if {[catch {core_residual $state $low} first]} {
        ::dewmoc::refuse "bias core: no table point at [format %.3g $low] A ($first)"
    }
    if {[dict get $first residual] <= 0} {
        ::dewmoc::refuse "bias core: the mirror supplies less than XMN1 sinks even at [format %.3g $low] A, so there is no constant-gm state"
    }

    # bracket in steps of four
    set high $low
    while 1 {
        set high [expr {$high * 4.0}]
        if {$high > 1e-2} {
            ::dewmoc::refuse "bias core: no operating point under 10 mA"
        }
        if {[catch {core_residual $state $high} result]} {
            ::dewmoc::refuse "bias core: the state leaves the device tables near [format %.3g $high] A ($result)"
        }
        if {[dict get $result residual] <= 0} {
            break
        }
        set low $high
    }

    # false position on the logarithm of the current, with the Illinois halving so that neither end stalls
    set flow [dict get $first residual]
    set fhigh [dict get $result residual]
    if {$low != 1e-7} {
        set flow [dict get [core_residual $state $low] residual]
    }
    set side 0
    set middle $low
    for {set step 0} {$step < 80} {incr step} {
        set x [expr {log($low) + (log($high) - log($low)) * $flow / ($flow - $fhigh)}]
        set middle [expr {min(max(exp($x), $low), $high)}]
        set result [core_residual $state $middle]
        set residual [dict get $result residual]
        if {abs($residual) < 1e-10 * $middle} {
            return $result
        }
        if {$residual > 0} {
            set low $middle
            set flow $residual
            if {$side > 0} {
                set fhigh [expr {$fhigh / 2}]
            }
            set side 1
        } else {
            set high $middle
            set fhigh $residual
            if {$side < 0} {
                set flow [expr {$flow / 2}]
            }
            set side -1
        }
        if {$high / $low - 1 < 1e-10} {
            break
        }
    }
    if {$high / $low - 1 >= 1e-10} {
        ::dewmoc::refuse "bias core: the current did not settle in 80 steps"
    }
    core_residual $state [expr {sqrt($low * $high)}]
}

# follower at vcm, one corner
proc ::dewmoc::circuit::evaluate {design corner} {
    # corner conditions
    set process [dict get $corner process]
    set temp [table_temp [dict get $corner temp]]
    set vdd [expr {double([dict get $corner vdd])}]
    set vcm [expr {double([dict get $corner params vcm])}]
    set cload [expr {double([dict get $corner params cload])}]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set temperature [dict get $corner temp]

    # passives at the corner
    set rb [::dewmoc::passives::resistance $res $temperature \
        [dict get $design XRB w] [dict get $design XRB l] [dict get $design XRB b]]
    set rz [::dewmoc::passives::resistance $res $temperature \
        [dict get $design XRZ w] [dict get $design XRZ l] [dict get $design XRZ b]]
    set cc [::dewmoc::passives::capacitance $cap $temperature [dict get $design XCC w] [dict get $design XCC l]]
    set state [dict create design $design process $process temp $temp vdd $vdd rb $rb celsius $temperature]

    # bias
    set core [solve_biased_core $state]
    set vsg_bias [dict get $core vsg]
    set pbias [dict get $core pbias]

    # second stage, OUT at vcm
    set second [current $state XMP6 $vsg_bias [expr {$vdd - $vcm}]]
    set n1 [gate_voltage $state XMN5 $second $vcm]

    # tail and pair together
    set tail [expr {$vcm + 1.0}]
    set settled 0
    for {set step 0} {$step < 100} {incr step} {
        if {$vdd - $tail < 0.1} {
            ::dewmoc::refuse "corner [dict get $corner name]: the tail is left [format %.3f [expr {$vdd - $tail}]] V, outside the tables"
        }
        set tail_current [current $state XMP3 $vsg_bias [expr {$vdd - $tail}]]
        set half [expr {$tail_current / 2}]
        set vsg_pair [gate_voltage $state XMP5 $half [expr {$tail - $n1}]]
        set next [expr {$vcm + $vsg_pair}]
        if {abs($next - $tail) < 1e-7} {
            set tail $next
            set settled 1
            break
        }
        set tail $next
    }
    if {!$settled} {
        ::dewmoc::refuse "corner [dict get $corner name]: the tail node did not settle in 100 steps"
    }

    # mirror node
    set mir [diode_voltage $state XMN3 $half]
    dict set state mir $mir

    # supply current
    set startup [dict get $core pullup]
    set idd [expr {[dict get $core current] + [dict get $core leak] + [dict get $core mirror_current] + $tail_current
                   + $second + $startup}]

    # small signal
    set p4 [point $state XMP4 [expr {$tail - $vcm}] [expr {$tail - $mir}]]
    set p5 [point $state XMP5 [expr {$tail - $vcm}] [expr {$tail - $n1}]]
    set n3 [point $state XMN3 $mir $mir]
    set n4 [point $state XMN4 $mir $n1]
    set n5 [point $state XMN5 $n1 $vcm]
    set p6 [point $state XMP6 $vsg_bias [expr {$vdd - $vcm}]]

    lassign [model [dict create XMP4 $p4 XMP5 $p5 XMN3 $n3 XMN4 $n4 XMN5 $n5 XMP6 $p6] $cc $rz $cload] params stage

    # roots and first-stage figures
    set exact [::dewmoc::twonode::exact $params]
    set p3 [point $state XMP3 $vsg_bias [expr {$vdd - $tail}]]
    set first [first_stage $state $vcm $vsg_bias $p3 $p4 $p5 $n3 $n4]
    dict create corner [dict get $corner name] first_stage $first state $state vsg_bias $vsg_bias \
        voltages [dict create nbias [dict get $core nbias] pbias $pbias src [dict get $core src] su [dict get $core su] tail $tail mir $mir n1 $n1 out $vcm] \
        currents [dict create branch [dict get $core current] tail $tail_current second $second startup $startup \
            leak [dict get $core leak]] \
        idd $idd rb $rb rz $rz cc $cc params $params \
        first_stage_transfer $stage \
        margin [::dewmoc::twonode::margin $params $exact] \
        loop [::dewmoc::twonode::margin $params [::dewmoc::twonode::with_mirror $exact $stage]] \
        exact $exact \
        approximate [::dewmoc::twonode::approximate $params] \
        separation [::dewmoc::twonode::separation $params]
}

# two-node params, first-stage transfer
proc ::dewmoc::circuit::model {points cc rz cload} {
    foreach {variable name} {p4 XMP4 p5 XMP5 n3 XMN3 n4 XMN4 n5 XMN5 p6 XMP6} {
        set $variable [dict get $points $name]
    }

    # two-node params
    set gm1 [expr {0.5 * ([dict get $p4 gm] + [dict get $p5 gm])}]
    set go1 [expr {[dict get $p5 gds] + [dict get $n4 gds]}]
    set gm2 [dict get $n5 gm]
    set go2 [expr {[dict get $n5 gds] + [dict get $p6 gds]}]
    set c1 [expr {[dict get $n5 cgg] - [dict get $n5 cgd] + [dict get $p5 cgd] + [dict get $p5 cjd]
                  + [dict get $n4 cgd] + [dict get $n4 cjd]}]
    # INN's gate loads OUT through the probe at half its capacitance, because its source and body follow halfway
    set cl [expr {$cload + [dict get $n5 cjd] + [dict get $p6 cjd] + [dict get $p6 cgd]
                  + 0.5 * ([dict get $p4 cgg] + [dict get $p4 cgd])}]
    set params [dict create gm1 $gm1 gm2 $gm2 go1 $go1 go2 $go2 c1 $c1 cl $cl \
        cc [expr {$cc + [dict get $n5 cgd]}] rz $rz]

    # XMN3's gate and drain are one node, so its gate-drain overlap and transcapacitance add no charge there
    set mirror [expr {[dict get $n3 cgg] - [dict get $n3 cgd] - [dict get $n3 cdg] + [dict get $n3 cjd]
                      + [dict get $n4 cgg] + [dict get $p4 cgd] + [dict get $p4 cjd]}]

    # the pair's gate-source voltages are half the input, XMP4's overlap sees all of INN and XMP5's gate is held
    set stage [::dewmoc::twonode::first_stage \
        [dict get $p4 gm] [expr {[dict get $p4 cdg] + 2 * [dict get $p4 cgd]}] \
        [dict get $p5 gm] [dict get $p5 cdg] \
        [dict get $n3 gm] $mirror \
        [dict get $n4 gm] [expr {[dict get $n4 cdg] + [dict get $n4 cgd]}]]
    list $params $stage
}

# systematic offset at input vin, where the surplus current into n1 pulls OUT down until INN takes it back;
# residual is the pair's current less the tail's at the last newton step, whose currents the offset uses
proc ::dewmoc::circuit::follower_offset {state vin vsg_bias} {
    set vdd [dict get $state vdd]

    # driver sets n1
    set second [current $state XMP6 $vsg_bias [expr {$vdd - $vin}]]
    set n1 [gate_voltage $state XMN5 $second $vin]

    # tail and mirror settle
    set tail [expr {$vin + 1.0}]
    set mir [dict get $state mir]
    set settled 0
    for {set step 0} {$step < 100} {incr step} {
        if {$vdd - $tail < 0.1} {
            ::dewmoc::refuse "the tail is left [format %.3f [expr {$vdd - $tail}]] V at an input of [format %.3f $vin] V"
        }
        set tail_current [current $state XMP3 $vsg_bias [expr {$vdd - $tail}]]

        # XMP4 and XMP5 share the gate voltage and differ in drain voltage, so their sum is solved by newton steps
        set vsg [gate_voltage $state XMP5 [expr {$tail_current / 2}] [expr {$tail - $n1}]]
        for {set newton 0} {$newton < 6} {incr newton} {
            set p4 [point $state XMP4 $vsg [expr {$tail - $mir}]]
            set p5 [point $state XMP5 $vsg [expr {$tail - $n1}]]
            set surplus [expr {[dict get $p4 id] + [dict get $p5 id] - $tail_current}]
            set vsg [expr {$vsg - $surplus / ([dict get $p4 gm] + [dict get $p5 gm])}]
            if {abs($surplus) < 1e-9 * $tail_current} {
                break
            }
        }
        set next_mir [diode_voltage $state XMN3 [dict get $p4 id]]
        set next [expr {$vin + $vsg}]
        if {abs($next - $tail) < 1e-9 && abs($next_mir - $mir) < 1e-9} {
            set settled 1
            break
        }
        set tail $next
        set mir $next_mir
    }
    if {!$settled} {
        ::dewmoc::refuse "the first stage did not settle in 100 steps at an input of [format %.3f $vin] V"
    }

    # offset from the surplus into n1
    set residual $surplus
    set surplus [expr {[dict get $p5 id] - [current $state XMN4 $mir $n1]}]
    set gm1 [expr {0.5 * ([dict get $p4 gm] + [dict get $p5 gm])}]
    dict create offset [expr {-$surplus / $gm1}] tail $tail mir $mir n1 $n1 residual $residual
}

# offset and cmrr at vcm
proc ::dewmoc::circuit::first_stage {state vcm vsg_bias p3 p4 p5 n3 n4} {
    set offset [dict get [follower_offset $state $vcm $vsg_bias] offset]

    # a common-mode step moves the tail, so both pair drains see it; the tail's own conductance acts through the mirror
    set gm1 [expr {0.5 * ([dict get $p4 gm] + [dict get $p5 gm])}]
    set through [expr {abs([dict get $p5 gds] - [dict get $p4 gds]) / $gm1}]
    set tail_part [expr {[dict get $p3 gds] * ([dict get $p5 gds] + [dict get $n4 gds]) / (2 * $gm1 * [dict get $n3 gm])}]
    dict create offset $offset rejection [expr {1.0 / ($through + $tail_part)}]
}

# gain, tables (first stage off the device tables) or empty inside the range; a tables edge is only a bound
proc ::dewmoc::circuit::range_cause {error_at vin} {
    if {[catch {{*}$error_at $vin} error options]} {
        ::dewmoc::report::refusal $error $options
        return tables
    }
    expr {$error > 1e-3 ? "gain" : ""}
}

# inputs either side of vcm where the gain error, d offset / d input, reaches 0.1 percent
proc ::dewmoc::circuit::input_range {design corner} {
    set evaluation [evaluate $design $corner]
    set state [dict get $evaluation state]
    set vcm [expr {double([dict get $corner params vcm])}]
    set vsg_bias [dict get $evaluation vsg_bias]

    # gain error by central difference
    set half 0.002
    set error_at [list apply {{state vsg_bias half vin} {
        set low [dict get [::dewmoc::circuit::follower_offset $state [expr {$vin - $half}] $vsg_bias] offset]
        set high [dict get [::dewmoc::circuit::follower_offset $state [expr {$vin + $half}] $vsg_bias] offset]
        expr {abs($high - $low) / (2 * $half)}
    }} $state $vsg_bias $half]

    # no range if vcm fails
    if {[{*}$error_at $vcm] > 1e-3} {
        return [dict create]
    }

    set result [dict create]
    foreach {name direction limit} [list low -1 0.05 high 1 [expr {[dict get $state vdd] - 0.3}]] {
        # 50 mV steps outward
        set good $vcm
        set bad {}
        for {set vin [expr {$vcm + $direction * 0.05}]} {$direction * ($limit - $vin) >= 0} {set vin [expr {$vin + $direction * 0.05}]} {
            set cause [range_cause $error_at $vin]
            if {$cause ne {}} {
                set bad $vin
                break
            }
            set good $vin
        }
        if {$bad eq {}} {
            ::dewmoc::refuse "corner [dict get $corner name]: the gain error stays under 0.1 percent out to [format %.2f $limit] V"
        }

        # bisection to 1 mV
        while {abs($bad - $good) > 0.001} {
            set middle [expr {0.5 * ($good + $bad)}]
            set found [range_cause $error_at $middle]
            if {$found ne {}} {
                set bad $middle
                set cause $found
            } else {
                set good $middle
            }
        }
        dict set result $name $good
        dict set result ${name}_cause $cause
    }
    return $result
}

# design as a fault leaves it
proc ::dewmoc::circuit::variant {design fault} {
    switch -- $fault {
        cc_area_halved {
            dict set design XCC l [expr {[dict get $design XCC l] / 2.0}]
        }
        second_stage_halved {
            foreach name {XMN5 XMP6} {
                dict set design $name w [expr {[dict get $design $name w] / 2.0}]
                dict set design $name ng [expr {max(1, [dict get $design $name ng] / 2)}]
            }
        }
        default {
            ::dewmoc::refuse "no fault $fault; the tool predicts cc_area_halved and second_stage_halved"
        }
    }
    return $design
}
