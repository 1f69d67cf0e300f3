namespace eval ::dewmoc::twonode {
    # model parameters
    variable keys {gm1 gm2 go1 go2 c1 cl cc rz}

    # least p2/p1 at which the textbook roots may feed a decision
    variable separation_bound 10.0
    variable pi [expr {acos(-1)}]
}

# complex numbers as {re im}
proc ::dewmoc::twonode::cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}

proc ::dewmoc::twonode::csub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}

proc ::dewmoc::twonode::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc ::dewmoc::twonode::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]
}

proc ::dewmoc::twonode::cabs {x} {
    expr {hypot([lindex $x 0], [lindex $x 1])}
}

# coefficients constant term first
proc ::dewmoc::twonode::peval {coefficients s} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        set value [cadd [cmul $value $s] [list $coefficient 0.0]]
    }
    return $value
}

proc ::dewmoc::twonode::check {params} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {
            ::dewmoc::refuse "two-node model needs $key"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            ::dewmoc::refuse "two-node model has $key = '$value', not a number"
        }
        if {$value < 0 || ($value == 0 && $key ni {rz})} {
            ::dewmoc::refuse "two-node model has $key = $value, which must be positive"
        }
    }
}

# denominator without Rz (a, b, c) and with Rz in series with Cc (d0 to d3)
proc ::dewmoc::twonode::coefficients {params} {
    check $params
    dict with params {}
    set a [expr {$c1 * $cc + $c1 * $cl + $cc * $cl}]
    set b [expr {$cc * ($gm2 + $go1 + $go2) + $c1 * $go2 + $cl * $go1}]
    set c [expr {$go1 * $go2}]
    dict create a $a b $b c $c \
        d0 $c \
        d1 [expr {$b + $rz * $cc * $go1 * $go2}] \
        d2 [expr {$a + $rz * $cc * ($go1 * $cl + $go2 * $c1)}] \
        d3 [expr {$rz * $cc * $c1 * $cl}]
}

# roots through q = -(b + sign(b) sqrt(D)) / 2, which keeps the digits of the small root when the roots lie
# decades apart
proc ::dewmoc::twonode::quadratic {a b c} {
    # first order
    if {$a == 0} {
        if {$b == 0} {
            ::dewmoc::refuse "a quadratic with a = b = 0 has no root"
        }
        return [list [list [expr {-double($c) / $b}] 0.0]]
    }

    # real pair
    set discriminant [expr {double($b) * $b - 4.0 * $a * $c}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        set q [expr {$b >= 0 ? -0.5 * ($b + $root) : -0.5 * ($b - $root)}]
        if {$q == 0} {
            return [list {0.0 0.0} {0.0 0.0}]
        }
        set first [expr {$q / $a}]
        set second [expr {$c / $q}]
        return [lsort -real -index 0 -decreasing [list [list $first 0.0] [list $second 0.0]]]
    }

    # complex pair
    set real [expr {-$b / (2.0 * $a)}]
    set imaginary [expr {sqrt(-$discriminant) / (2.0 * abs($a))}]
    list [list $real $imaginary] [list $real [expr {-$imaginary}]]
}

# one real root of the cubic, on the side of zero that the signs of d0 and d3 give
# widen and halve the bracket in log magnitude, because the roots of a loop lie decades apart
proc ::dewmoc::twonode::real_root {d3 d2 d1 d0} {
    if {$d0 == 0} {
        return 0.0
    }

    # widen the bracket
    set side [expr {($d0 > 0) == ($d3 > 0) ? -1.0 : 1.0}]
    set largest [expr {max(abs($d1), abs($d2), abs($d3))}]
    set low [expr {abs($d0) / (abs($d0) + $largest)}]
    set high [expr {1.0 + max(abs($d2 / $d3), abs($d1 / $d3), abs($d0 / $d3))}]
    set sign [expr {$d0 > 0}]
    set inner $low
    for {set outer [expr {2 * $low}]} {$outer < $high} {set outer [expr {2 * $outer}]} {
        set s [expr {$side * $outer}]
        if {((($d3 * $s + $d2) * $s + $d1) * $s + $d0 > 0) != $sign} {
            break
        }
        set inner $outer
    }

    # geometric bisection
    set outer [expr {min($outer, $high)}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($inner * $outer)}]
        if {$middle <= $inner || $middle >= $outer} {
            break
        }
        set s [expr {$side * $middle}]
        set value [expr {(($d3 * $s + $d2) * $s + $d1) * $s + $d0}]
        if {$value == 0} {
            return $s
        }
        if {($value > 0) == $sign} {
            set inner $middle
        } else {
            set outer $middle
        }
    }
    expr {$side * sqrt($inner * $outer)}
}

# newton steps on the whole cubic, to remove the error that deflation leaves
proc ::dewmoc::twonode::polish {coefficients root} {
    lassign $coefficients d0 d1 d2 d3
    set derivative [list $d1 [expr {2 * $d2}] [expr {3 * $d3}]]
    for {set step 0} {$step < 8} {incr step} {
        set slope [peval $derivative $root]
        if {[cabs $slope] == 0} {
            break
        }
        set next [csub $root [cdiv [peval $coefficients $root] $slope]]
        if {[cabs [csub $next $root]] <= 1e-15 * [cabs $root]} {
            set root $next
            break
        }
        set root $next
    }
    return $root
}

# three roots by size
proc ::dewmoc::twonode::cubic {d3 d2 d1 d0} {
    if {$d3 == 0} {
        return [quadratic $d2 $d1 $d0]
    }
    set real [real_root $d3 $d2 $d1 $d0]

    # divide out (s - real) from the top for a small root and from the constant term for a large one,
    # since the wrong end leaves a quotient that has lost the small roots
    if {$real == 0 || $real * $real <= abs($d0 / ($d3 * $real))} {
        set q2 $d3
        set q1 [expr {$d2 + $real * $q2}]
        set q0 [expr {$d1 + $real * $q1}]
    } else {
        set q0 [expr {-$d0 / $real}]
        set q1 [expr {($q0 - $d1) / $real}]
        set q2 [expr {($q1 - $d2) / $real}]
    }

    # polish the other two
    set coefficients [list $d0 $d1 $d2 $d3]
    set roots [list [list $real 0.0]]
    foreach root [quadratic $q2 $q1 $q0] {
        lappend roots [polish $coefficients $root]
    }
    lsort -command ::dewmoc::twonode::by_size $roots
}

proc ::dewmoc::twonode::by_size {x y} {
    set left [cabs $x]
    set right [cabs $y]
    expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}
}

proc ::dewmoc::twonode::complex {roots} {
    foreach root $roots {
        if {[lindex $root 1] != 0} {
            return 1
        }
    }
    return 0
}

# rad/s, stable poles negative
proc ::dewmoc::twonode::exact {params} {
    set coefficients [coefficients $params]
    dict with params {}
    dict with coefficients {}
    if {$rz > 0} {
        set poles [cubic $d3 $d2 $d1 $d0]
    } else {
        set poles [quadratic $a $b $c]
        set poles [lsort -command ::dewmoc::twonode::by_size $poles]
    }

    # zero of Cc and Rz
    set lag [expr {$cc * (1 - $gm2 * $rz)}]
    set zeros [expr {$lag == 0 ? {} : [list [list [expr {$gm2 / $lag}] 0.0]]}]

    dict create poles $poles zeros $zeros complex [complex $poles] \
        a0 [expr {$gm1 * $gm2 / ($go1 * $go2)}] \
        numerator [list [expr {$gm1 * $gm2}] [expr {-$gm1 * $lag}]] \
        denominator [expr {$rz > 0 ? [list $d0 $d1 $d2 $d3] : [list $c $b $a]}]
}

# textbook roots, miller p1
proc ::dewmoc::twonode::approximate {params} {
    set coefficients [coefficients $params]
    dict with params {}
    dict with coefficients {}
    set miller [expr {1 + $gm2 / $go2}]
    set p1 [expr {-$go1 / ($c1 + $cc * $miller + ($cc + $cl) * $go1 / $go2)}]
    set p2 [expr {-$b / $a}]
    set result [dict create p1 $p1 p2 $p2 zero [expr {$gm2 / $cc}] \
        miller_factor $miller miller_capacitance [expr {$cc * $miller}] \
        ratio [expr {$b * $b / ($a * $c)}]]

    # zero and p3 with Rz
    if {$rz > 0} {
        set lag [expr {$cc * (1 - $gm2 * $rz)}]
        dict set result zero [expr {$lag == 0 ? "inf" : $gm2 / $lag}]
        dict set result p3 [expr {-1.0 / ($rz * $c1)}]
    }
    return $result
}

# textbook against exact roots
# a flagged case must not feed a decision
proc ::dewmoc::twonode::separation {params {bound {}}} {
    variable separation_bound
    if {$bound eq {}} {
        set bound $separation_bound
    }
    set exact [exact $params]
    set approximate [approximate [dict replace $params rz 0.0]]
    set poles [dict get $exact poles]
    set complex [dict get $exact complex]
    set result [dict create complex $complex bound $bound \
        approximate_ratio [dict get $approximate ratio]]

    # complex poles
    if {$complex} {
        dict set result ratio 1.0
        dict set result flagged 1
        dict set result reason "the poles are complex"
        return $result
    }

    # real poles
    lassign $poles first second
    set p1 [lindex $first 0]
    set p2 [lindex $second 0]
    set ratio [expr {$p2 / $p1}]
    dict set result ratio $ratio
    dict set result p1_error [expr {[dict get $approximate p1] / $p1 - 1}]
    dict set result p2_error [expr {[dict get $approximate p2] / $p2 - 1}]
    if {$ratio < $bound} {
        dict set result flagged 1
        dict set result reason "the poles are [format %.3g $ratio] apart, under the bound of $bound"
    } else {
        dict set result flagged 0
        dict set result reason ""
    }
    return $result
}

# gain at w rad/s scaled to a0 at dc, and phase in degrees
proc ::dewmoc::twonode::response {exact w} {
    variable pi
    set s [list 0.0 $w]
    set value [cdiv [peval [dict get $exact numerator] $s] [peval [dict get $exact denominator] $s]]
    set dc [expr {[lindex [dict get $exact numerator] 0] / double([lindex [dict get $exact denominator] 0])}]

    # sum the phase root by root, so that it stays unwrapped from dc
    set phase 0.0
    foreach zero [dict get $exact zeros] {
        set phase [expr {$phase + [factor_phase $zero $w]}]
    }
    foreach pole [dict get $exact poles] {
        set phase [expr {$phase - [factor_phase $pole $w]}]
    }
    list [expr {[cabs $value] / abs($dc) * [dict get $exact a0]}] [expr {$phase * 180 / $pi}]
}

# phase of (1 - j w / root), which stays continuous for w > 0 unless the root lies on the imaginary axis
proc ::dewmoc::twonode::factor_phase {root w} {
    set term [cdiv [list 0.0 $w] $root]
    expr {atan2(-[lindex $term 1], 1.0 - [lindex $term 0])}
}

# 0 dB crossings in rad/s
proc ::dewmoc::twonode::crossovers {exact} {
    # scan range and grid
    set sizes [lmap root [concat [dict get $exact poles] [dict get $exact zeros]] {cabs $root}]
    set low [expr {[tcl::mathfunc::min {*}$sizes] * 1e-3}]
    set high [expr {[tcl::mathfunc::max {*}$sizes] * 1e3}]
    set points_per_decade 50
    set count [expr {int(ceil(log10($high / $low) * $points_per_decade))}]

    # bisect each change of side
    set found {}
    set w_before $low
    set above_before [expr {[lindex [response $exact $low] 0] >= 1}]
    for {set index 1} {$index <= $count} {incr index} {
        set w [expr {$low * pow(10.0, double($index) / $points_per_decade)}]
        set above [expr {[lindex [response $exact $w] 0] >= 1}]
        if {$above != $above_before} {
            lappend found [bisect $exact $w_before $w]
        }
        set w_before $w
        set above_before $above
    }
    return $found
}

proc ::dewmoc::twonode::bisect {exact low high} {
    set above_low [expr {[lindex [response $exact $low] 0] >= 1}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$middle == $low || $middle == $high} {
            break
        }
        if {([lindex [response $exact $middle] 0] >= 1) == $above_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# polynomial product, constant term first
proc ::dewmoc::twonode::pmul {left right} {
    set product [lrepeat [expr {[llength $left] + [llength $right] - 1}] 0.0]
    set i 0
    foreach x $left {
        set j 0
        foreach y $right {
            lset product [expr {$i + $j}] [expr {[lindex $product [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $product
}

# the first stage from its input to the current into n1, as polynomials in s: half the signal current takes the
# mirror (pole gm3 / cm), and each path loses what its drain transcapacitance feeds forward (c5 at XMP5, c4 at XMP4,
# c_mirror at XMN4)
proc ::dewmoc::twonode::first_stage {gm4 c4 gm5 c5 gm3 cm gm_mirror c_mirror} {
    # input checks
    foreach name {gm4 gm5 gm3 cm gm_mirror c4 c5 c_mirror} {
        set value [set $name]
        if {[catch {expr {abs($value) < Inf}} finite] || !$finite} {
            ::dewmoc::refuse "the first stage has $name = '$value', not a number"
        }
        if {$name in {gm4 gm5 gm3 cm gm_mirror} && $value <= 0} {
            ::dewmoc::refuse "the first stage needs a positive $name, not '$value'"
        }
    }

    # n1 current over the input
    dict create \
        numerator [list [expr {0.5 * ($gm5 * $gm3 + $gm_mirror * $gm4)}] \
            [expr {0.5 * ($gm5 * $cm - $c5 * $gm3 - $c_mirror * $gm4 - $gm_mirror * $c4)}] \
            [expr {0.5 * ($c_mirror * $c4 - $c5 * $cm)}]] \
        denominator [list $gm3 $cm]
}

# mirror pole and zeros
proc ::dewmoc::twonode::first_stage_roots {stage} {
    lassign [dict get $stage numerator] n0 n1 n2
    lassign [dict get $stage denominator] d0 d1
    set zeros [expr {$n1 != 0 || $n2 != 0 ? [quadratic $n2 $n1 $n0] : {}}]
    dict create poles [list [list [expr {-double($d0) / $d1}] 0.0]] zeros $zeros
}

# add the first stage's roots, each factor scaled to 1 at dc, so that gm1 alone still sets the dc gain
proc ::dewmoc::twonode::with_mirror {exact stage} {
    lassign [dict get $stage numerator] n0 n1 n2
    lassign [dict get $stage denominator] d0 d1
    set roots [first_stage_roots $stage]
    dict lappend exact poles {*}[dict get $roots poles]
    dict lappend exact zeros {*}[dict get $roots zeros]
    dict set exact numerator [pmul [dict get $exact numerator] [list 1.0 [expr {double($n1) / $n0}] [expr {double($n2) / $n0}]]]
    dict set exact denominator [pmul [dict get $exact denominator] [list 1.0 [expr {double($d1) / $d0}]]]
    return $exact
}

# ugf and pm as the loop bench defines them
proc ::dewmoc::twonode::margin {params {exact {}}} {
    variable pi
    if {$exact eq {}} {
        set exact [exact $params]
    }
    set result [dict create gain_db [expr {20 * log10([dict get $exact a0])}] \
        gbw_hz [expr {[dict get $params gm1] / (2 * $pi * [dict get $params cc])}]]

    # single crossover only
    set found [crossovers $exact]
    dict set result crossovers [llength $found]
    if {[llength $found] != 1} {
        dict set result reason "the loop gain crosses 0 dB [llength $found] times"
        return $result
    }

    # margin at the crossover
    set w0 [lindex $found 0]
    dict set result ugf_hz [expr {$w0 / (2 * $pi)}]
    set pm [expr {180 + [lindex [response $exact $w0] 1]}]
    dict set result margin $pm
    if {$pm < 0 || $pm > 180} {
        dict set result reason "the margin of [format %.2f $pm] degrees lies outside 0 to 180"
        return $result
    }
    dict set result pm_deg $pm
    return $result
}

# p2 that gives a phase margin of phi with two poles, from 1 + A0 cos(phi) = w0^2 / (w1 w2)
proc ::dewmoc::twonode::place_p2 {a0 w1 phi} {
    variable pi
    if {!($phi > 0 && $phi < 90)} {
        ::dewmoc::refuse "a phase margin of $phi degrees cannot be placed with two poles, which give between 0 and 90"
    }
    if {!($a0 > 0 && $w1 > 0)} {
        ::dewmoc::refuse [format "a dc gain of %.4g and a first pole of %.4g rad/s cannot be placed; both must be positive" $a0 $w1]
    }
    set angle [expr {$phi * $pi / 180}]
    # x = w0 / w1 and y = w0 / w2 are the roots of t^2 - A0 sin(phi) t + 1 + A0 cos(phi)
    set sum [expr {$a0 * sin($angle)}]
    set product [expr {1 + $a0 * cos($angle)}]
    if {$sum * $sum < 4 * $product} {
        ::dewmoc::refuse "a dc gain of [format %.4g $a0] cannot reach a phase margin of $phi degrees with two poles"
    }

    # w0 from the larger root
    lassign [quadratic 1.0 [expr {-$sum}] $product] larger smaller
    set x [lindex $larger 0]
    set y [lindex $smaller 0]
    set w0 [expr {$x * $w1}]
    dict create w0 $w0 w2 [expr {$w0 * $w0 / ($w1 * $product)}] x $x y $y
}

# iterate gm2 until its p2 gives a margin of phi, then check the exact model with the zero and third pole
proc ::dewmoc::twonode::place {params phi {bound {}}} {
    # start gm2 at 1 nS at least, because the model check refuses a zero gm2
    set params [dict replace $params gm2 [expr {max([dict get $params gm2], 1e-9)}]]

    # fixed-point iteration on gm2
    for {set step 0} {$step < 60} {incr step} {
        set coefficients [coefficients $params]
        set a0 [expr {[dict get $params gm1] * [dict get $params gm2] / ([dict get $params go1] * [dict get $params go2])}]
        set w1 [expr {-[dict get [approximate $params] p1]}]
        set placed [place_p2 $a0 $w1 $phi]
        dict with params {}
        set target [expr {([dict get $placed w2] * [dict get $coefficients a] - $c1 * $go2 - $cl * $go1) / $cc - $go1 - $go2}]
        if {$target <= 0} {
            ::dewmoc::refuse "no positive gm2 places p2 for $phi degrees"
        }
        set change [expr {abs($target / $gm2 - 1)}]
        dict set params gm2 $target
        if {$change < 1e-9} {
            break
        }
    }
    if {$change >= 1e-9} {
        ::dewmoc::refuse "gm2 placed for $phi degrees did not settle in 60 steps"
    }

    # separation and exact check
    set separation [separation $params $bound]
    if {[dict get $separation flagged]} {
        ::dewmoc::refuse "the placed case is not separated: [dict get $separation reason]"
    }
    dict create gm2 [dict get $params gm2] w0 [dict get $placed w0] w2 [dict get $placed w2] \
        check [margin $params] separation $separation
}

# Rz that puts the zero at ratio times the crossover in the left half plane, with the third pole it brings
proc ::dewmoc::twonode::nulling_resistor {params w0 {ratio 1.0}} {
    dict with params {}
    if {!($ratio > 0)} {
        ::dewmoc::refuse "the zero must lie a positive ratio of the crossover away, not $ratio"
    }
    set resistance [expr {1.0 / $gm2 + 1.0 / ($ratio * $w0 * $cc)}]

    # exact roots with that Rz
    set with [dict replace $params rz $resistance]
    set exact [exact $with]
    set zero [lindex [dict get $exact zeros] 0 0]
    set third [lindex [dict get $exact poles] end]

    # real p3 above the zero
    if {[dict get $exact complex]} {
        ::dewmoc::refuse "with Rz = [format %.4g $resistance] Ohm p2 and the third pole form a complex pair"
    }
    if {[cabs $third] <= abs($zero)} {
        ::dewmoc::refuse "with Rz = [format %.4g $resistance] Ohm the third pole ([format %.4g [cabs $third]] rad/s) lies below the zero ([format %.4g [expr {abs($zero)}]] rad/s), so it costs more phase than the zero returns"
    }
    dict create rz $resistance zero $zero p3 $third p3_approximate [expr {-1.0 / ($resistance * $c1)}]
}
