namespace eval ::dewmoc::xschem {
    variable version {v {xschem version=3.4.7 file_version=1.2}}
    variable symbols {
        sg13_hv_nmos sg13g2_pr/sg13_hv_nmos.sym sg13_hv_pmos sg13g2_pr/sg13_hv_pmos.sym
        rppd sg13g2_pr/rppd.sym cap_cmim sg13g2_pr/cap_cmim.sym
    }

    # port: direction, pin symbol, schematic place, symbol pin box, label place
    variable pins {
        INP {in ipin {-200 -480} {-100 -40} {-95 -55}}
        INN {in ipin {-200 -450} {-100 40} {-95 25}}
        OUT {out opin {-140 -420} {120 0} {90 -15}}
        VDD {inout iopin {-200 -390} {0 -80} {5 -75}}
        VSS {inout iopin {-200 -360} {0 80} {5 60}}
    }

    # terminal node, offset, label flip
    # pmos source on top
    variable terminals {
        sg13_hv_nmos {{0 20 -30 1} {1 -20 0 0} {2 20 30 1} {3 20 0 1}}
        sg13_hv_pmos {{2 20 -30 1} {1 -20 0 0} {0 20 30 1} {3 20 0 1}}
        rppd {{0 0 -30 1} {1 0 30 1}}
        cap_cmim {{0 0 -30 1} {1 0 30 1}}
    }

    # schematic placement
    variable places {
        XMP1 {0 -400} XMP2 {200 -400} XMN1 {0 -200} XMN2 {200 -200} XRB {200 -60}
        XMS3 {400 -400} XMS2 {400 -200} XMS1 {400 -60}
        XMP3 {800 -460} XMP4 {700 -300} XMP5 {960 -300} XMN3 {700 -120} XMN4 {960 -120}
        XMP6 {1400 -460} XMN5 {1400 -120} XCC {1200 -360} XRZ {1200 -220}
    }

    # section titles
    variable sections {
        {constant-gm bias and start-up} {-40 -560}
        {first stage} {640 -560}
        {second stage and compensation} {1180 -560}
    }

    # symbol drawing
    variable properties {K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}}
    variable outline {
        {-60 -80 -60 80} {-60 -80 80 0} {-60 80 80 0} {-100 -40 -60 -40} {-100 40 -60 40} {80 0 120 0}
        {0 -80 0 -46} {0 46 0 80} {-50 -40 -30 -40} {-40 -50 -40 -30} {-50 40 -30 40}
    }
}

proc ::dewmoc::xschem::notice {source} {
    return "written by bin/dewmoc from $source; regenerate it, do not edit"
}

# sizes against the topology
proc ::dewmoc::xschem::check {devices source} {
    dict for {name size} $devices {
        if {![dict exists $::dewmoc::circuit::topology $name]} {
            ::dewmoc::refuse "sizes file $source: $name is not part of the topology"
        }
        set kind [lindex [dict get $::dewmoc::circuit::topology $name] 1]
        if {[lindex $size 0] ne $kind} {
            ::dewmoc::refuse "sizes file $source: $name is a [lindex $size 0], where the topology has a $kind"
        }
    }
    foreach name [dict keys $::dewmoc::circuit::topology] {
        if {![dict exists $devices $name]} {
            ::dewmoc::refuse "sizes file $source lacks $name"
        }
    }
}

proc ::dewmoc::xschem::schematic {devices source} {
    variable version
    variable symbols
    variable pins
    variable terminals
    variable places
    variable sections
    check $devices $source

    # header and section titles
    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {[notice $source]} -200 -640 0 0 0.3 0.3 {}"
    foreach {title place} $sections {
        lappend lines "T {$title} [join $place] 0 0 0.4 0.4 {}"
    }

    # port pins
    set count 0
    foreach port $::dewmoc::circuit::ports {
        lassign [dict get $pins $port] direction symbol place
        lappend lines "C {devices/$symbol.sym} [join $place] 0 0 {name=p[incr count] lab=$port}"
    }

    # devices and their pin labels
    set count 0
    dict for {name entry} $::dewmoc::circuit::topology {
        lassign $entry nodes kind
        if {![dict exists $places $name]} {
            ::dewmoc::refuse "the schematic has no place for $name"
        }

        # place and size in um
        lassign [dict get $places $name] x y
        lassign [dict get $devices $name] kind width length fingers
        set w [::dewmoc::size::microns $width]
        set l [::dewmoc::size::microns $length]

        # drop the X of the name, since spiceprefix=X puts it back on the subcircuit call
        set instance [string range $name 1 end]
        switch -- $kind {
            sg13_hv_nmos - sg13_hv_pmos {
                set attributes "name=$instance l=$l w=$w ng=$fingers m=1 model=$kind spiceprefix=X"
            }
            rppd {
                set attributes "name=$instance w=$w l=$l model=rppd body=[lindex $nodes 2] spiceprefix=X b=0 m=1"
            }
            default {
                set attributes "name=$instance model=$kind w=$w l=$l m=1 spiceprefix=X"
            }
        }
        lappend lines "C {[dict get $symbols $kind]} $x $y 0 0 {$attributes}"

        # pin labels
        foreach terminal [dict get $terminals $kind] {
            lassign $terminal node dx dy flip
            lappend lines [format "C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" \
                [expr {$x + $dx}] [expr {$y + $dy}] $flip [incr count] [lindex $nodes $node]]
        }
    }
    join $lines \n
}

proc ::dewmoc::xschem::symbol {source} {
    variable version
    variable pins
    variable properties
    variable outline
    set lines [list $version "G {}" $properties "V {}" "S {}" "E {}"]

    # body outline
    foreach segment $outline {
        lappend lines "L 4 [join $segment] {}"
    }

    # pin boxes and names
    foreach port $::dewmoc::circuit::ports {
        lassign [dict get $pins $port] direction symbol place box
        lassign $box x y
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
    }
    foreach port $::dewmoc::circuit::ports {
        lappend lines "T {$port} [join [lindex [dict get $pins $port] 4]] 0 0 0.2 0.2 {}"
    }

    # name fields
    lappend lines "T {@name} 20 -100 0 0 0.25 0.25 {}" "T {@symname} 20 80 0 0 0.25 0.25 {}"

    # hide the notice on instances, so that only the symbol's own view shows it
    lappend lines "T {[notice $source]} -100 120 0 0 0.15 0.15 {hide=instance}"
    join $lines \n
}

# digits and a power of ten, so that 30u and 30e-6 compare equal without rounding
proc ::dewmoc::xschem::exact {text} {
    if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:e([-+]?[0-9]+))?(meg|[tgkmunpf])?$} [string tolower $text] \
            -> sign whole fraction exponent scale] || "$whole$fraction" eq {}} {
        ::dewmoc::refuse "'$text' is not a spice number"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq {}} {
        return 0
    }

    # power of ten
    set power [expr {-[string length $fraction]}]
    # read the exponent with scan, because Tcl 8.6 takes a leading zero for octal (e-010 as e-8, e-08 as an error)
    if {$exponent ne {}} {
        incr power [scan $exponent %d]
    }
    if {$scale ne {}} {
        incr power [expr {int(round(log10([dict get $::dewmoc::circuit::scales $scale])))}]
    }

    # trailing zeros into the power
    set trimmed [string trimright $digits 0]
    incr power [expr {[string length $digits] - [string length $trimmed]}]
    return "[string map {+ {}} $sign]${trimmed}e$power"
}

# name and {key first second} of each parameter whose exact values differ
proc ::dewmoc::xschem::differences {first second} {
    set result {}
    foreach name [dict keys $::dewmoc::circuit::topology] {
        set found {}
        set other [dict get $second $name]
        dict for {key value} [dict get $first $name] {
            set against [dict get $other $key]
            if {[exact $value] ne [exact $against]} {
                lappend found [list $key $value $against]
            }
        }
        if {[llength $found]} {
            lappend result $name $found
        }
    }
    return $result
}
