source [file join [file dirname [info script]] common.tcl]

# round numbers worked by hand: a = 2.12e-23, b = 2.033e-15, c = 1e-11
set hand {gm1 1e-4 gm2 1e-3 go1 1e-6 go2 1e-5 c1 1e-13 cl 1e-11 cc 2e-12 rz 0}

test coefficients_by_hand {a, b and c against the hand calculation} -body {
    set coefficients [::dewmoc::twonode::coefficients $hand]
    list [expr {[relative [dict get $coefficients a] 2.12e-23] < 1e-12}] \
        [expr {[relative [dict get $coefficients b] 2.033e-15] < 1e-12}] \
        [expr {[relative [dict get $coefficients c] 1e-11] < 1e-12}]
} -result {1 1 1}

test cubic_coefficients_by_hand {the cubic with Rz = 10 kOhm: d1 = 2.0332e-15, d2 = 2.142e-23, d3 = 2e-32} -body {
    set coefficients [::dewmoc::twonode::coefficients [dict replace $hand rz 1e4]]
    list [expr {[relative [dict get $coefficients d1] 2.0332e-15] < 1e-12}] \
        [expr {[relative [dict get $coefficients d2] 2.142e-23] < 1e-12}] \
        [expr {[relative [dict get $coefficients d3] 2e-32] < 1e-12}] \
        [expr {[dict get $coefficients d0] == [dict get $coefficients c]}]
} -result {1 1 1 1}

test approximations_by_hand {p1 = -c/b, p2 = -b/a, zero gm2/Cc, Miller factor 1 + gm2/go2} -body {
    set approximate [::dewmoc::twonode::approximate $hand]
    list [expr {[relative [dict get $approximate p1] [expr {-1e-11 / 2.033e-15}]] < 1e-4}] \
        [expr {[relative [dict get $approximate p2] [expr {-2.033e-15 / 2.12e-23}]] < 1e-12}] \
        [expr {[relative [dict get $approximate zero] 5e8] < 1e-12}] \
        [expr {[relative [dict get $approximate miller_capacitance] 2.02e-10] < 1e-12}]
} -result {1 1 1 1}

# the zero of 1 / (Cc (1/gm2 - Rz)) and p3 = -1 / (Rz C1), with Rz = 10 kOhm and at Rz = 1/gm2 = 1 kOhm
test approximate_zero_with_rz_by_hand {Rz = 10 kOhm puts the zero at -5.5556e7 rad/s and p3 at -1e9 rad/s} -body {
    set approximate [::dewmoc::twonode::approximate [dict replace $hand rz 1e4]]
    list [expr {[relative [dict get $approximate zero] [expr {1.0 / (2e-12 * (1e3 - 1e4))}]] < 1e-12}] \
        [expr {[relative [dict get $approximate p3] -1e9] < 1e-12}]
} -result {1 1}

test approximate_zero_at_rz_of_one_over_gm2 {Rz = 1/gm2 takes the zero to infinity} -body {
    dict get [::dewmoc::twonode::approximate [dict replace $hand rz 1e3]] zero
} -result inf

test zero_with_rz_by_hand {with Rz = 10 kOhm the zero is 1/(Cc (1/gm2 - Rz)) = -5.5556e7 rad/s} -body {
    set zero [lindex [dict get [::dewmoc::twonode::exact [dict replace $hand rz 1e4]] zeros] 0]
    list [expr {[relative [lindex $zero 0] [expr {1.0 / (2e-12 * (1e3 - 1e4))}]] < 1e-12}] [lindex $zero 1]
} -result {1 0.0}

test gain_and_gbw_by_hand {A0 = gm1 gm2 / (go1 go2) = 80 dB, gm1 / (2 pi Cc) = 7.9577 MHz} -body {
    set margin [::dewmoc::twonode::margin $hand]
    list [expr {abs([dict get $margin gain_db] - 80) < 1e-9}] \
        [expr {[relative [dict get $margin gbw_hz] [expr {1e-4 / (2 * acos(-1) * 2e-12)}]] < 1e-12}]
} -result {1 1}

test quadratic_far_apart {(s + 1)(s + 1e8) keeps both roots to full precision} -body {
    lassign [::dewmoc::twonode::quadratic 1.0 [expr {1e8 + 1}] 1e8] small large
    list [expr {[relative [lindex $small 0] -1.0] < 1e-14}] [expr {[relative [lindex $large 0] -1e8] < 1e-14}]
} -result {1 1}

test quadratic_complex {s^2 + 2 s + 10 has the roots -1 +- 3j} -body {
    ::dewmoc::twonode::quadratic 1.0 2.0 10.0
} -result {{-1.0 3.0} {-1.0 -3.0}}

test cubic_real_decades_apart {(s + 1e2)(s + 1e7)(s + 1e9)} -body {
    set roots [::dewmoc::twonode::cubic 1.0 [expr {1e2 + 1e7 + 1e9}] [expr {1e9 + 1e11 + 1e16}] 1e18]
    lmap found $roots expected {-1e2 -1e7 -1e9} {expr {[relative [lindex $found 0] $expected] < 1e-12 && [lindex $found 1] == 0}}
} -result {1 1 1}

test cubic_complex_pair {(s + 5)(s^2 + 2 s + 10) keeps the pair complex} -body {
    set roots [::dewmoc::twonode::cubic 1.0 7.0 20.0 50.0]
    lmap found $roots expected {{-1 3} {-1 -3} {-5 0}} {
        expr {abs([lindex $found 0] - [lindex $expected 0]) < 1e-12 && abs([lindex $found 1] - [lindex $expected 1]) < 1e-12}
    }
} -result {1 1 1}

test cubic_positive_roots {2 (s + 2)(s - 2)(s - 3) finds roots on both sides of zero} -body {
    lmap root [::dewmoc::twonode::cubic 2.0 -6.0 -8.0 24.0] {format %.12g [lindex $root 0]}
} -result {-2 2 3}

# with d0 the largest coefficient the bracket starts at 10 / (10 + 7), under the real root
test real_root_constant_term_largest {(s + 2)(s^2 + s + 5) gives -2 and -0.5 +- j sqrt(19)/2} -body {
    set roots [::dewmoc::twonode::cubic 1.0 3.0 7.0 10.0]
    list [::dewmoc::twonode::real_root 1.0 3.0 7.0 10.0] \
        {*}[lmap found $roots expected [list {-2 0} [list -0.5 [expr {sqrt(19) / 2}]] [list -0.5 [expr {-sqrt(19) / 2}]]] {
            expr {abs([lindex $found 0] - [lindex $expected 0]) < 1e-12 && abs([lindex $found 1] - [lindex $expected 1]) < 1e-12}
        }]
} -result {-2.0 1 1 1}

# both small roots lie in one octave of the bracket's doubling walk, which finds the far root first, and deflating
# by it leaves the small ones a complex pair
test cubic_close_pair_far_root {(s + 3.1)(s + 4.2)(s + 5e8) keeps its three real roots} -body {
    set roots [::dewmoc::twonode::cubic 1.0 [expr {3.1 + 4.2 + 5e8}] [expr {3.1 * 4.2 + 7.3 * 5e8}] [expr {3.1 * 4.2 * 5e8}]]
    lmap found $roots expected {-3.1 -4.2 -5e8} {
        expr {[relative [lindex $found 0] $expected] < 1e-9 && [lindex $found 1] == 0}
    }
} -result {1 1 1}

test cubic_close_pair_near_root {(s + 1)(s + 4e8)(s + 5e8), the close pair far above the lone root, keeps its three real roots} -body {
    set roots [::dewmoc::twonode::cubic 1.0 [expr {1 + 9e8}] [expr {9e8 + 2e17}] 2e17]
    lmap found $roots expected {-1 -4e8 -5e8} {
        expr {[relative [lindex $found 0] $expected] < 1e-9 && [lindex $found 1] == 0}
    }
} -result {1 1 1}

# a fixed draw of three real roots, each anywhere from 1 to 1e9 rad/s
test cubic_real_roots_draw {2000 cubics of three real roots drawn with seed 30 give each root back within 1e-6} -body {
    expr {srand(30)}
    set misses 0
    for {set draw 0} {$draw < 2000} {incr draw} {
        set expected [lsort -real -decreasing [lmap n {1 2 3} {expr {-pow(10, 9 * rand())}}]]
        lassign $expected a b c
        set roots [::dewmoc::twonode::cubic 1.0 [expr {-($a + $b + $c)}] [expr {$a * $b + $a * $c + $b * $c}] [expr {-$a * $b * $c}]]
        foreach found $roots wanted $expected {
            if {[lindex $found 1] != 0 || [relative [lindex $found 0] $wanted] > 1e-6} {
                incr misses
                break
            }
        }
    }
    return $misses
} -result 0

test complex_poles_flagged {a large Rz pairs the third pole with p2, which is flagged} -body {
    set separation [::dewmoc::twonode::separation $twonode_case(complex)]
    list [dict get $separation complex] [dict get $separation flagged] [dict get $separation reason]
} -result {1 1 {the poles are complex}}

test well_separated_approximations {ratio over 100, p1 and p2 within 2 percent of the exact roots} -body {
    set separation [::dewmoc::twonode::separation $twonode_case(well_separated)]
    list [expr {[dict get $separation ratio] > 100}] [dict get $separation flagged] \
        [expr {abs([dict get $separation p1_error]) < 0.02}] [expr {abs([dict get $separation p2_error]) < 0.02}]
} -result {1 0 1 1}

test near_complex_flagged {poles 3 apart, approximate ratio (1 + 3)^2 / 3 = 5.33, flagged} -body {
    set separation [::dewmoc::twonode::separation [with_ratio $twonode_base(close) $twonode_ratio(near_complex)]]
    list [format %.6f [dict get $separation ratio]] [format %.6f [dict get $separation approximate_ratio]] \
        [dict get $separation flagged]
} -result {3.000000 5.333333 1}

test separation_just_under_bound {poles 9.99 apart are flagged} -body {
    dict get [::dewmoc::twonode::separation [with_ratio $twonode_base(close) $twonode_ratio(just_under_bound)]] flagged
} -result 1

test separation_just_over_bound {poles 10.01 apart are not flagged} -body {
    dict get [::dewmoc::twonode::separation [with_ratio $twonode_base(close) $twonode_ratio(just_over_bound)]] flagged
} -result 0

test separation_bound_from_design {a design file's bound of 20 flags poles 15 apart} -body {
    set case [with_ratio $twonode_base(close) 15]
    list [dict get [::dewmoc::twonode::separation $case] flagged] [dict get [::dewmoc::twonode::separation $case 20] flagged]
} -result {0 1}

test flagged_case_not_placed {placement refuses a result whose poles are under the bound} -body {
    list [dict exists [::dewmoc::twonode::place $twonode_case(well_separated) 60] gm2] \
        [refusal {::dewmoc::twonode::place $twonode_case(well_separated) 60 1e9}]
} -match glob -result {1 {the placed case is not separated*}}

# two poles at 1 and 2000 rad/s with A0 = 1000, solved by hand from (1 + u)(1 + u / 4e6) = 1e6, u = w0^2
test margin_two_poles_by_hand {crossover and margin against the closed form} -body {
    set exact {poles {{-1.0 0.0} {-2000.0 0.0}} zeros {} a0 1000.0 numerator {1000.0} denominator {1.0 1.0005 0.0005}}
    set a [expr {1 / 4e6}]
    set b [expr {1 + 1 / 4e6}]
    set u [expr {(-$b + sqrt($b * $b - 4 * $a * (1 - 1e6))) / (2 * $a)}]
    set w0 [expr {sqrt($u)}]
    set pm [expr {180 - (atan($w0) + atan($w0 / 2000)) * 180 / acos(-1)}]
    set found [::dewmoc::twonode::crossovers $exact]
    list [llength $found] [expr {[relative [lindex $found 0] $w0] < 1e-9}] \
        [expr {abs(180 + [lindex [::dewmoc::twonode::response $exact $w0] 1] - $pm) < 1e-9}]
} -result {1 1 1}

test mirror_doublet_by_hand {at w = |pm| the doublet adds atan(1/2) - 45 deg and a gain of sqrt(1.25 / 2)} -body {
    set exact {poles {{-1.0 0.0}} zeros {} a0 1000.0 numerator {1000.0} denominator {1.0 1.0}}
    set stage [::dewmoc::twonode::first_stage 1e-4 0.0 1e-4 0.0 1e-4 1e-10 1e-4 0.0]
    set with [::dewmoc::twonode::with_mirror $exact $stage]
    lassign [::dewmoc::twonode::response $exact 1e6] gain phase
    lassign [::dewmoc::twonode::response $with 1e6] gain_with phase_with
    list [dict get $with poles] [expr {round([lindex [dict get $with zeros] 0 0])}] \
        [expr {abs($phase_with - $phase - (atan(0.5) * 180 / acos(-1) - 45)) < 1e-9}] \
        [expr {abs($gain_with / $gain - sqrt(1.25 / 2)) < 1e-9}]
} -result {{{-1.0 0.0} {-1000000.0 0.0}} -2000000 1 1}

# with equal halves, N(s) = (gm - s c)(2 gm3 + s cm) / 2: a right-half-plane zero at gm / c and the mirror's at 2 gm3 / cm
test first_stage_transcapacitance_by_hand {equal pair transcapacitances put a zero at gm / c in the right half plane} -body {
    set stage [::dewmoc::twonode::first_stage 5e-5 2e-13 5e-5 2e-13 1e-4 1e-13 1e-4 0.0]
    set zeros [dict get [::dewmoc::twonode::with_mirror {poles {} zeros {} numerator {1.0} denominator {1.0}} $stage] zeros]
    lmap zero [lsort -real -index 0 $zeros] {expr {round([lindex $zero 0] / 1e6)}}
} -result {-2000 250}

# n0 = (gm5 gm3 + gmm gm4) / 2, n1 = (gm5 cm - c5 gm3 - cmm gm4 - gmm c4) / 2, n2 = (cmm c4 - c5 cm) / 2, with
# unequal halves so that a swapped device shows
test first_stage_numerator_by_hand {unequal halves give the hand-worked coefficients} -body {
    set stage [::dewmoc::twonode::first_stage 4e-5 3e-13 6e-5 1e-13 1e-4 2e-13 9e-5 2e-14]
    lassign [dict get $stage numerator] n0 n1 n2
    list [expr {[relative $n0 4.8e-9] < 1e-12}] [expr {[relative $n1 -1.29e-17] < 1e-12}] \
        [expr {[relative $n2 -7e-27] < 1e-12}] [dict get $stage denominator]
} -result {1 1 1 {1e-4 2e-13}}

test first_stage_refuses_garbled {a mirror without gm or a transcapacitance that is no number is refused} -body {
    list [refusal {::dewmoc::twonode::first_stage 5e-5 0 5e-5 0 0 1e-13 1e-4 0}] \
        [refusal {::dewmoc::twonode::first_stage 5e-5 abc 5e-5 0 1e-4 1e-13 1e-4 0}] \
        [refusal {::dewmoc::twonode::first_stage 5e-5 0 5e-5 nan 1e-4 1e-13 1e-4 0}]
} -result {{the first stage needs a positive gm3, not '0'} {the first stage has c4 = 'abc', not a number} {the first stage has c5 = 'nan', not a number}}

test place_p2_round_trip {p2 placed for 60 degrees gives 60 degrees and unit gain at w0} -body {
    set placed [::dewmoc::twonode::place_p2 1000.0 1.0 60]
    set w0 [dict get $placed w0]
    set w2 [dict get $placed w2]
    set pm [expr {180 - (atan($w0) + atan($w0 / $w2)) * 180 / acos(-1)}]
    set gain [expr {1000.0 / sqrt((1 + $w0 * $w0) * (1 + ($w0 / $w2) ** 2))}]
    list [expr {abs($pm - 60) < 1e-9}] [expr {abs($gain - 1) < 1e-12}] \
        [expr {abs($w0 * $w0 / $w2 - (1 + 1000 * cos(acos(-1) / 3))) < 1e-9}]
} -result {1 1 1}

test place_p2_just_under_ninety {89.9 degrees can be placed with a gain of 1000} -body {
    dict exists [::dewmoc::twonode::place_p2 1000.0 1.0 89.9] w2
} -result 1

test place_p2_ninety_refused {90 degrees cannot be placed with two poles} -body {
    refusal {::dewmoc::twonode::place_p2 1000.0 1.0 90}
} -match glob -result {a phase margin of 90 degrees cannot be placed*}

test place_p2_low_gain_refused {a gain of 1.5 cannot give 60 degrees} -body {
    refusal {::dewmoc::twonode::place_p2 1.5 1.0 60}
} -match glob -result {a dc gain of 1.5 cannot reach*}

# A0 = -1 / cos(60 deg) makes 1 + A0 cos(phi) exactly 0 in doubles
# a negative gain could make 1 + A0 cos(phi) zero or put w0 below zero, so it is refused before the placement
test place_p2_gain_not_positive {a dc gain of 0, -1 or -2 (1 + A0 cos(phi) of 0) and a first pole of 0 are refused} -body {
    set angle [expr {60 * acos(-1) / 180}]
    set a0 [expr {-1.0 / cos($angle)}]
    list [expr {1 + $a0 * cos($angle)}] [refusal {::dewmoc::twonode::place_p2 $a0 1.0 60}] \
        [refusal {::dewmoc::twonode::place_p2 -1.0 1.0 60}] [refusal {::dewmoc::twonode::place_p2 0.0 1.0 60}] \
        [refusal {::dewmoc::twonode::place_p2 1000.0 0.0 60}] [refusal {::dewmoc::twonode::place_p2 1e-9 1.0 60}]
} -result {0.0 {a dc gain of -2 and a first pole of 1 rad/s cannot be placed; both must be positive} {a dc gain of -1 and a first pole of 1 rad/s cannot be placed; both must be positive} {a dc gain of 0 and a first pole of 1 rad/s cannot be placed; both must be positive} {a dc gain of 1000 and a first pole of 0 rad/s cannot be placed; both must be positive} {a dc gain of 1e-09 cannot reach a phase margin of 60 degrees with two poles}}

test place_checks_exact_margin {gm2 placed for 60 degrees, then the exact model with its right-half-plane zero reads less} -body {
    set placed [::dewmoc::twonode::place $twonode_case(well_separated) 60]
    set check [dict get $placed check]
    list [expr {[dict get $placed gm2] > 0}] [expr {[dict get $check pm_deg] < 60}] [expr {[dict get $check pm_deg] > 45}]
} -result {1 1 1}

test nulling_resistor_by_hand {Rz = 1/gm2 + 1/(w0 Cc) = 16915.5 Ohm, zero at -w0} -body {
    set w0 [expr {2 * acos(-1) * 5e6}]
    set rule [::dewmoc::twonode::nulling_resistor $hand $w0]
    list [expr {[relative [dict get $rule rz] [expr {1e3 + 1 / ($w0 * 2e-12)}]] < 1e-12}] \
        [expr {[relative [dict get $rule zero] [expr {-$w0}]] < 1e-9}] \
        [expr {abs([lindex [dict get $rule p3] 0]) > $w0}]
} -result {1 1 1}

# node 1 far heavier than Cc leaves the third pole (1.472e8 rad/s) just under the zero (1.5e8 rad/s)
test nulling_resistor_refused {a third pole under the zero is refused} -body {
    set heavy {gm1 1e-4 gm2 0.29e-3 go1 0.24e-6 go2 45e-6 c1 42e-12 cl 11.5e-12 cc 0.046e-12 rz 0}
    refusal {::dewmoc::twonode::nulling_resistor $heavy 1.5e8}
} -match glob -result {*costs more phase than the zero returns}

# C1 a part in 1e9 lighter lifts the third pole over the zero, and a part heavier drops it under
test nulling_resistor_third_pole_at_zero {a third pole at exactly the zero is refused, one a hair above it is taken} -body {
    set edge $twonode_case(third_pole_at_zero)
    set resistance [expr {1.0 / [dict get $edge gm2] + 1.0 / (1.5e8 * [dict get $edge cc])}]
    set exact [::dewmoc::twonode::exact [dict replace $edge rz $resistance]]
    set lighter [dict replace $edge c1 [expr {[dict get $edge c1] * (1 - 1e-9)}]]
    set heavier [dict replace $edge c1 [expr {[dict get $edge c1] * (1 + 1e-9)}]]
    list [expr {[::dewmoc::twonode::cabs [lindex [dict get $exact poles] end]] == abs([lindex [dict get $exact zeros] 0 0])}] \
        [refusal {::dewmoc::twonode::nulling_resistor $edge 1.5e8}] \
        [dict exists [::dewmoc::twonode::nulling_resistor $lighter 1.5e8] rz] \
        [refusal {::dewmoc::twonode::nulling_resistor $heavier 1.5e8}]
} -match glob -result {1 {*costs more phase than the zero returns} 1 {*costs more phase than the zero returns}}

test nulling_resistor_complex_refused {a heavy node 1 pairs the third pole with p2, which is refused} -body {
    refusal {::dewmoc::twonode::nulling_resistor [dict replace $hand c1 5e-12] [expr {2 * acos(-1) * 5e6}]}
} -match glob -result {*form a complex pair}

test model_missing_value {a model without gm2 is refused} -body {
    refusal {::dewmoc::twonode::coefficients [dict remove $hand gm2]}
} -result {two-node model needs gm2}

test model_garbled_value {a model with go1 = 1e-6x is refused} -body {
    refusal {::dewmoc::twonode::coefficients [dict replace $hand go1 1e-6x]}
} -result {two-node model has go1 = '1e-6x', not a number}

test model_negative_value {a negative capacitance is refused} -body {
    refusal {::dewmoc::twonode::coefficients [dict replace $hand cl -1e-11]}
} -match glob -result {two-node model has cl = -1e-11*}

cleanupTests
