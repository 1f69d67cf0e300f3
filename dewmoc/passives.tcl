namespace eval ::dewmoc::passives {
    # model folder set by tests
    variable models {}

    # parsed models by corner
    variable cache
    array set cache {}
}

proc ::dewmoc::passives::folder {} {
    variable models
    if {$models ne {}} {
        return $models
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        ::dewmoc::refuse "PDK_ROOT does not hold ihp-sg13g2, so the kit's passive models cannot be read"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models
}

proc ::dewmoc::passives::text {name} {
    set path [file join [folder] $name]
    if {![file readable $path]} {
        ::dewmoc::refuse "kit model file $path cannot be read"
    }
    set handle [open $path]
    set body [read $handle]
    close $handle
    return $body
}

# lines between two patterns, inclusive
proc ::dewmoc::passives::section {file first last} {
    set lines [split [text $file] \n]
    set start [lsearch -regexp $lines $first]
    if {$start < 0} {
        ::dewmoc::refuse "kit model file $file has no line matching '$first'"
    }
    set end [lsearch -start $start -regexp $lines $last]
    if {$end < 0} {
        ::dewmoc::refuse "kit model file $file has no end of the section at '$first'"
    }
    join [lrange $lines $start $end] \n
}

proc ::dewmoc::passives::number {file body pattern what} {
    if {![regexp -nocase -- $pattern $body -> value]} {
        ::dewmoc::refuse "kit model file $file gives no $what"
    }
    # evaluate the match with expr, because the corner files write some values as products (0.9*1.5E-15)
    if {![regexp {^[-+0-9.eE*]+$} $value] || [catch {expr "double($value)"} number]} {
        ::dewmoc::refuse "kit model file $file gives $what as '$value', not a number"
    }
    return $number
}

# rppd parameters of a corner
proc ::dewmoc::passives::rppd {corner} {
    variable cache
    if {[info exists cache(rppd,$corner)]} {
        return $cache(rppd,$corner)
    }

    # sheet resistance
    set body [section cornerRES.lib "^\\.LIB res_$corner\\s*$" "^\\.ENDL res_$corner"]
    set rsh [number cornerRES.lib $body {rsh_rppd[ \t]*=[ \t]*([-+0-9.eE*]+)} "rsh_rppd for res_$corner"]

    # subcircuit and model card
    set device [section resistors_mod.lib {^\.subckt rppd } {^\.ends rppd}]
    set file resistors_mod.lib
    # scale xw to metres, since the model card gives it in um
    set model [dict create rsh $rsh \
        weff [number $file $device {weff[ \t]*=[ \t]*w[ \t]*\+[ \t]*([0-9.eE+-]+)} "rppd weff offset"] \
        xw [expr {1e-6 * [number $file $device {\+xw[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd xw"]}] \
        rzspec [number $file $device {rzspec[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd rzspec"] \
        kappa [number $file $device {kappa[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd kappa"] \
        ps [number $file $device {\sps[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd ps"] \
        tc1 [number $file $device {\+tc1[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd tc1"] \
        tc2 [number $file $device {\+tc2[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd tc2"] \
        tc1rc [number $file $device {\+tc1rc[ \t]*=[ \t]*([0-9.eE+-]+)} "rppd tc1rc"]]
    set cache(rppd,$corner) $model
}

# ohms, for w and l in um and b bends
proc ::dewmoc::passives::resistance {corner temp w l {b 0}} {
    if {!([string is double -strict $w] && $w > 0 && [string is double -strict $l] && $l > 0)} {
        ::dewmoc::refuse "rppd needs a positive width and length, not w = $w, l = $l"
    }
    set model [rppd $corner]
    dict with model {}

    # effective width and length
    set width [expr {$w * 1e-6}]
    set body_width [expr {$width + $weff + $xw}]
    set length [expr {($b + 1) * $l * 1e-6 + (2.0 / $kappa * ($width + $weff) + $ps) * $b}]

    # body and ends at temperature
    set delta [expr {$temp - 27.0}]
    expr {$rsh * $length / $body_width * (1 + $tc1 * $delta + $tc2 * $delta * $delta)
          + 2 * $rzspec / $width * (1 + $tc1rc * $delta)}
}

# straight length in um for r ohms, on the 5 nm grid
proc ::dewmoc::passives::length_for {corner temp w r} {
    # r is linear in l, so a near-zero length gives the ends and one um the slope
    set ends [resistance $corner $temp $w 1e-9]
    if {$r <= $ends} {
        ::dewmoc::refuse "an rppd of width $w um cannot be as low as [format %.4g $r] Ohm"
    }
    set per_um [expr {[resistance $corner $temp $w 1.0] - $ends}]
    expr {round(($r - $ends) / $per_um / 0.005) * 0.005}
}

# cap_cmim parameters of a corner
proc ::dewmoc::passives::cmim {corner} {
    variable cache
    if {[info exists cache(cmim,$corner)]} {
        return $cache(cmim,$corner)
    }

    # area density
    set file cornerCAP.lib
    set body [section $file "^\\.LIB cap_$corner\\s*$" "^\\.ENDL cap_$corner"]
    set area [number $file $body {cap_carea[ \t]*=[ \t]*([-+0-9.eE*]+)} "cap_carea for cap_$corner"]

    # the same pattern at both ends takes just the .model line, which holds CJSW, TC1 and TC2
    set file capacitors_mod.lib
    set line [section $file {^\.model cmim_core } {^\.model cmim_core }]
    set model [dict create area $area \
        perimeter [number $file $line {CJSW[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core CJSW"] \
        tc1 [number $file $line {TC1[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core TC1"] \
        tc2 [number $file $line {TC2[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core TC2"]]
    set cache(cmim,$corner) $model
}

# farads, for w and l in um
proc ::dewmoc::passives::capacitance {corner temp w l} {
    if {!([string is double -strict $w] && $w > 0 && [string is double -strict $l] && $l > 0)} {
        ::dewmoc::refuse "cap_cmim needs a positive width and length, not w = $w, l = $l"
    }
    set model [cmim $corner]
    dict with model {}
    set delta [expr {$temp - 27.0}]
    expr {($area * $w * $l + $perimeter * 2 * ($w + $l)) * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}
}

# side in um of a square plate for c farads, on the 5 nm grid
proc ::dewmoc::passives::side_for {corner temp c} {
    set model [cmim $corner]
    dict with model {}
    set delta [expr {$temp - 27.0}]
    set plain [expr {$c / (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]

    # solve area s^2 + 4 perimeter s = c
    set side [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $plain)) / (2 * $area)}]
    expr {round($side / 0.005) * 0.005}
}
