namespace eval ::dewmoc::passives {
    # the kit's model folder; tests point it at a copy
    variable models {}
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

# the lines from one that matches first up to one that matches last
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
    # the corner files write some values as products, such as 0.9*1.5E-15
    if {![regexp {^[-+0-9.eE*]+$} $value] || [catch {expr "double($value)"} number]} {
        ::dewmoc::refuse "kit model file $file gives $what as '$value', not a number"
    }
    return $number
}

# rppd: sheet resistance by corner, width offsets, end resistance and temperature coefficients
proc ::dewmoc::passives::rppd {corner} {
    variable cache
    if {[info exists cache(rppd,$corner)]} {
        return $cache(rppd,$corner)
    }
    set body [section cornerRES.lib "^\\.LIB res_$corner\\s*$" "^\\.ENDL res_$corner"]
    set rsh [number cornerRES.lib $body {rsh_rppd[ \t]*=[ \t]*([-+0-9.eE*]+)} "rsh_rppd for res_$corner"]

    set device [section resistors_mod.lib {^\.subckt rppd } {^\.ends rppd}]
    set file resistors_mod.lib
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

# resistance of an rppd of width w and length l (um), b bends, at a corner and temperature
proc ::dewmoc::passives::resistance {corner temp w l {b 0}} {
    if {!([string is double -strict $w] && $w > 0 && [string is double -strict $l] && $l > 0)} {
        ::dewmoc::refuse "rppd needs a positive width and length, not w = $w, l = $l"
    }
    set model [rppd $corner]
    dict with model {}
    set width [expr {$w * 1e-6}]
    set body_width [expr {$width + $weff + $xw}]
    set length [expr {($b + 1) * $l * 1e-6 + (2.0 / $kappa * ($width + $weff) + $ps) * $b}]
    set delta [expr {$temp - 27.0}]
    expr {$rsh * $length / $body_width * (1 + $tc1 * $delta + $tc2 * $delta * $delta)
          + 2 * $rzspec / $width * (1 + $tc1rc * $delta)}
}

# length (um) of a straight rppd of width w that gives r at a corner and temperature, on the 5 nm grid
proc ::dewmoc::passives::length_for {corner temp w r} {
    set ends [resistance $corner $temp $w 1e-9]
    if {$r <= $ends} {
        ::dewmoc::refuse "an rppd of width $w um cannot be as low as [format %.4g $r] Ohm"
    }
    set per_um [expr {[resistance $corner $temp $w 1.0] - $ends}]
    expr {round(($r - $ends) / $per_um / 0.005) * 0.005}
}

# cap_cmim: area density by corner, perimeter term and temperature coefficients
proc ::dewmoc::passives::cmim {corner} {
    variable cache
    if {[info exists cache(cmim,$corner)]} {
        return $cache(cmim,$corner)
    }
    set file cornerCAP.lib
    set body [section $file "^\\.LIB cap_$corner\\s*$" "^\\.ENDL cap_$corner"]
    set area [number $file $body {cap_carea[ \t]*=[ \t]*([-+0-9.eE*]+)} "cap_carea for cap_$corner"]
    set file capacitors_mod.lib
    set line [section $file {^\.model cmim_core } {^\.model cmim_core }]
    set model [dict create area $area \
        perimeter [number $file $line {CJSW[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core CJSW"] \
        tc1 [number $file $line {TC1[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core TC1"] \
        tc2 [number $file $line {TC2[ \t]*=[ \t]*([0-9.eE+-]+)} "cmim_core TC2"]]
    set cache(cmim,$corner) $model
}

# capacitance of a w by l um cap_cmim plate
proc ::dewmoc::passives::capacitance {corner temp w l} {
    if {!([string is double -strict $w] && $w > 0 && [string is double -strict $l] && $l > 0)} {
        ::dewmoc::refuse "cap_cmim needs a positive width and length, not w = $w, l = $l"
    }
    set model [cmim $corner]
    dict with model {}
    set delta [expr {$temp - 27.0}]
    expr {($area * $w * $l + $perimeter * 2 * ($w + $l)) * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}
}

# side (um) of a square plate that gives c at a corner and temperature, on the 5 nm grid
proc ::dewmoc::passives::side_for {corner temp c} {
    set model [cmim $corner]
    dict with model {}
    set delta [expr {$temp - 27.0}]
    set plain [expr {$c / (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    set side [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $plain)) / (2 * $area)}]
    expr {round($side / 0.005) * 0.005}
}
