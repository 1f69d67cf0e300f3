namespace eval ::dewmoc::proof {
    # op variables of PSP
    variable quantities {ids gm gds cgg cgs cgd cgb cgsol cgdol lp_cgbov cjd cdg}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # relative for the roots and the crossover, degrees for the margin
    variable tolerances {p1 0.15 p2 0.15 zero 0.15 ugf 0.15 pm 3.0}
    # a pole and a zero closer than this share of the pole cancel
    variable doublet 0.02

    # both .pz runs must return a root within this share of its size
    variable agreement 1e-8
    # ohms from the source to INP in the second .pz run
    variable series 1.0

    # .ac sweep: points a decade, first and last frequency in Hz
    variable sweep {50 1e3 1e10}
    # fit band, this factor either side of the crossover
    variable span 10.0
    # the fit keeps the least order, up to orders, whose worst relative misfit is this small
    variable misfit_bound 1e-6
    variable orders 10
    # passes of the fit, each weighted by the last pass's denominator
    variable passes 5
}

# file helpers
proc ::dewmoc::proof::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::dewmoc::proof::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# mos instances and op paths
proc ::dewmoc::proof::mos_instances {design} {
    lmap name [dict keys $design] {
        expr {[dict get $design $name kind] in {sg13_hv_nmos sg13_hv_pmos} ? $name : [continue]}
    }
}

proc ::dewmoc::proof::device_path {design name} {
    format "@n.xdut.%s.n%s" [string tolower $name] [dict get $design $name kind]
}

# kit sections and bench parameters of a corner, as signoff writes them
proc ::dewmoc::proof::header {corner} {
    set models [::dewmoc::passives::folder]
    set lines {}
    foreach {file section} [list cornerMOShv.lib mos_[dict get $corner process] cornerRES.lib res_[dict get $corner res] \
                               cornerCAP.lib cap_[dict get $corner cap]] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" \
        ".param vcm=[dict get $corner params vcm]" ".param cload=[dict get $corner params cload]"
    join $lines \n
}

# run in a folder of its own with the kit's .spiceinit, and set PDK, which that file reads
proc ::dewmoc::proof::ngspice {dir name deck} {
    # ngspice and the kit's setup
    if {[auto_execok ngspice] eq {}} {
        ::dewmoc::refuse "ngspice is not on this machine"
    }
    set spiceinit [file join [file dirname [::dewmoc::passives::folder]] .spiceinit]
    if {![file readable $spiceinit]} {
        ::dewmoc::refuse "the kit has no $spiceinit"
    }

    # run in the folder
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
    write [file join $dir $name.sp] $deck
    set here [pwd]
    cd $dir
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here

    # exit status and log errors
    set log [file join $dir $name.log]
    if {$status} {
        ::dewmoc::refuse "ngspice $dir/$name.sp failed: [lindex [split $message \n] 0]; see $log"
    }
    set text [slurp $log]
    if {[regexp -line {^.*(?:[Ee]rror|[Ff]atal).*$} $text line]} {
        ::dewmoc::refuse "ngspice $dir/$name.sp: $line"
    }
    return $text
}

# one printed 'name = number'
proc ::dewmoc::proof::printed {log name what} {
    variable number
    # name as a literal pattern
    set pattern "^[regsub -all {[][().@]} $name {\\&}] = (.*)$"
    set found [regexp -all -inline -line -- $pattern $log]
    if {[llength $found] == 0} {
        ::dewmoc::refuse "$what: ngspice printed no $name"
    }
    # each match comes with its group, so a single print gives two elements
    if {[llength $found] > 2} {
        ::dewmoc::refuse "$what: ngspice printed $name more than once"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp "^$number$" $value]} {
        ::dewmoc::refuse "$what: $name is '$value', not a number"
    }
    return $value
}

# the follower at vcm, set up as benches/operating_point.sh and benches/op.sp do
proc ::dewmoc::proof::operating_point_deck {design netlist corner} {
    variable quantities
    set lines [list "miller_opamp operating point at [dict get $corner name]" [header $corner] \
        ".include [file normalize $netlist]" \
        "xdut inp out out vdd 0 miller_opamp" "vdd vdd 0 {vdd}" "vin inp 0 {vcm}" "cl out 0 {cload}" \
        ".nodeset v(out) = {vcm}" ".option reltol = 1e-5" \
        ".control" "set numdgt = 12" "op" "print v(out)"]

    # op variables of each mos
    foreach name [mos_instances $design] {
        set path [device_path $design $name]
        foreach quantity $quantities {
            lappend lines "print $path\[$quantity\]"
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc ::dewmoc::proof::operating_point {netlist corner dir} {
    set design [::dewmoc::circuit::read_netlist $netlist]
    set log [ngspice $dir op [operating_point_deck $design $netlist $corner]]
    parse_operating_point $log $design "operating point of $netlist at [dict get $corner name]"
}

# the printed values as the tool's tables mean them: PSP's intrinsic charges plus the overlaps, which hold
# the outer fringe, and the gate-bulk overlap, which PSP gives per finger
proc ::dewmoc::proof::parse_operating_point {log design what} {
    variable quantities
    set out [printed $log v(out) $what]
    set devices [dict create]
    foreach name [mos_instances $design] {
        set path [device_path $design $name]
        foreach quantity $quantities {
            set $quantity [printed $log $path\[$quantity\] $what]
        }
        # refuse a model whose cgg is not cgs + cgd + cgb, since the tables take it to be
        if {abs($cgg - ($cgs + $cgd + $cgb)) > 1e-3 * abs($cgg)} {
            ::dewmoc::refuse "$what: $name has cgg = $cgg, not cgs + cgd + cgb = [expr {$cgs + $cgd + $cgb}]"
        }

        # overlaps added
        set ng [dict get $design $name ng]
        dict set devices $name [dict create id $ids gm $gm gds $gds \
            cgg [expr {$cgg + $cgsol + $cgdol + $ng * $lp_cgbov}] cgs [expr {$cgs + $cgsol}] \
            cgd [expr {$cgd + $cgdol}] cdg $cdg cjd $cjd]
    }
    dict create out $out devices $devices design $design
}

# tool model on the ngspice op
proc ::dewmoc::proof::params {point corner} {
    set design [dict get $point design]
    # passives at the corner
    set temperature [dict get $corner temp]
    set rz [::dewmoc::passives::resistance [dict get $corner res] $temperature \
        [dict get $design XRZ w] [dict get $design XRZ l] [dict get $design XRZ b]]
    set cc [::dewmoc::passives::capacitance [dict get $corner cap] $temperature \
        [dict get $design XCC w] [dict get $design XCC l]]
    lassign [::dewmoc::circuit::model [dict get $point devices] $cc $rz [expr {double([dict get $corner params cload])}]] \
        params stage
    dict create params $params first_stage_transfer $stage
}

# open loop from INP to OUT with INN held at the follower's OUT, so the stages sit where the op run found them;
# INN's gate then loads a source rather than OUT, which the tool's cl counts, about 2 percent of cload
proc ::dewmoc::proof::open_loop {netlist corner out input} {
    list [header $corner] ".include [file normalize $netlist]" \
        "xdut inp inn out vdd 0 miller_opamp" "vdd vdd 0 {vdd}" {*}$input "vinn inn 0 dc $out" \
        "cl out 0 {cload}" ".nodeset v(out) = $out" ".option reltol = 1e-5"
}

proc ::dewmoc::proof::pole_zero_deck {netlist corner out {series 0}} {
    # a source right on INP needs an ac value, since ngspice takes one without for a short of the input
    # and aborts .pz
    if {$series > 0} {
        set input [list "vin src 0 dc {vcm}" "rin src inp $series"]
    } else {
        set input [list "vin inp 0 dc {vcm} ac 1"]
    }
    join [list "miller_opamp poles and zeros at [dict get $corner name]" {*}[open_loop $netlist $corner $out $input] \
        ".control" "set numdgt = 12" "op" "print v(out)" "pz inp 0 out 0 vol pz" "print all" ".endc" ".end"] \n
}

# the open loop in .ac, OUT over INP written to transfer.txt as frequency, real and imaginary part
proc ::dewmoc::proof::transfer_deck {netlist corner out} {
    variable sweep
    lassign $sweep points first last
    join [list "miller_opamp open loop transfer at [dict get $corner name]" \
        {*}[open_loop $netlist $corner $out [list "vin inp 0 dc {vcm} ac 1"]] \
        ".control" "set numdgt = 12" "op" "print v(out)" "ac dec $points $first $last" "wrdata transfer.txt v(out)" \
        ".endc" ".end"] \n
}

# the .pz search of ngspice gets lost on this netlist and returns stray roots, more zeros than poles and at
# times unstable poles, so a second run drives INP through 1 Ohm, which moves the stray roots but not the
# circuit's, and only the roots that both runs return are kept
proc ::dewmoc::proof::pole_zero {netlist corner out dir} {
    variable series
    ::dewmoc::circuit::read_netlist $netlist
    set what "poles and zeros of $netlist at [dict get $corner name]"
    # plain and series runs
    set runs {}
    foreach {name resistance} [list pz 0 pz_series $series] {
        set log [ngspice $dir $name [pole_zero_deck $netlist $corner $out $resistance]]
        set open [printed $log v(out) "$what ($name)"]
        if {abs($open - $out) > 0.01} {
            ::dewmoc::refuse "$what ($name): the open loop settles OUT at $open V, not at the follower's $out V"
        }
        lappend runs [parse_pole_zero $log "$what ($name)"]
    }

    # roots both runs return
    lassign $runs first second
    set result [dict create]
    foreach kind {poles zeros} {
        dict set result $kind [confirmed [dict get $first $kind] [dict get $second $kind]]
        dict set result returned_$kind [list [llength [dict get $first $kind]] [llength [dict get $second $kind]]]
    }
    return $result
}

# pole and zero lines, rad/s
proc ::dewmoc::proof::parse_pole_zero {log what} {
    variable number
    if {[regexp -line {^.*aborted.*$} $log line]} {
        ::dewmoc::refuse "$what: $line"
    }
    set result [dict create poles {} zeros {}]
    foreach line [split $log \n] {
        if {![regexp {^(pole|zero)\(} $line]} {
            continue
        }
        if {![regexp "^(pole|zero)\\(\\d+\\) = ($number),($number)$" [string trim $line] -> kind re im]} {
            ::dewmoc::refuse "$what: '$line' is not a root"
        }
        dict lappend result ${kind}s [list [expr {double($re)}] [expr {double($im)}]]
    }
    if {[llength [dict get $result poles]] == 0} {
        ::dewmoc::refuse "$what: ngspice .pz gave no pole"
    }
    return $result
}

proc ::dewmoc::proof::distance {x y} {
    ::dewmoc::twonode::cabs [::dewmoc::twonode::csub $x $y]
}

# whether a root is a start point of the search of ngspice (a real power of ten, or an imaginary part of
# 1e4, 1e8 or 1e12), which a search that stalls returns as a root in both runs, so that agreement alone
# would keep it
proc ::dewmoc::proof::search_point {root} {
    lassign $root re im
    # complex guesses
    if {$im != 0} {
        foreach start {1e4 1e8 1e12} {
            if {abs(abs($im) - $start) <= 1e-9 * $start} {
                return 1
            }
        }
        return 0
    }

    # real powers of ten
    if {$re == 0} {
        return 0
    }
    set decade [expr {pow(10.0, round(log10(abs($re))))}]
    expr {abs(abs($re) - $decade) <= 1e-9 * $decade}
}

# roots of the first run that the second also returns, each used once, start points left out
proc ::dewmoc::proof::confirmed {first second} {
    variable agreement
    set kept {}
    set left $second
    foreach root $first {
        if {[search_point $root]} {
            continue
        }

        # nearest unused root
        set best -1
        set nearest inf
        set index 0
        foreach other $left {
            set gap [distance $root $other]
            if {$gap < $nearest} {
                set nearest $gap
                set best $index
            }
            incr index
        }

        # kept within the agreement
        if {$best >= 0 && $nearest <= $agreement * [::dewmoc::twonode::cabs $root]} {
            lappend kept $root
            set left [lreplace $left $best $best]
        }
    }
    return $kept
}

# size first, then the real part and the imaginary part, so that equal sizes sort the same in any order
proc ::dewmoc::proof::by_size {x y} {
    foreach left [list [::dewmoc::twonode::cabs $x] [lindex $x 0] [lindex $x 1]] \
            right [list [::dewmoc::twonode::cabs $y] [lindex $y 0] [lindex $y 1]] {
        if {$left < $right} {
            return -1
        }
        if {$left > $right} {
            return 1
        }
    }
    return 0
}

proc ::dewmoc::proof::check_roots {roots kind what} {
    variable number
    foreach root $roots {
        if {[llength $root] != 2 || ![regexp "^$number$" [lindex $root 0]] || ![regexp "^$number$" [lindex $root 1]]} {
            ::dewmoc::refuse "$what: the $kind '$root' is not a complex number re im"
        }
    }
}

# closest pair first, so that a zero between two poles goes with the nearer one
proc ::dewmoc::proof::cancel {poles zeros} {
    variable doublet
    # candidate pairs
    set pairs {}
    set i 0
    foreach pole $poles {
        set j 0
        foreach zero $zeros {
            set share [expr {[distance $pole $zero] / [::dewmoc::twonode::cabs $pole]}]
            if {$share < $doublet} {
                lappend pairs [list $share $i $j]
            }
            incr j
        }
        incr i
    }

    # closest first, each root once
    set gone_poles {}
    set gone_zeros {}
    set doublets {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair share i j
        if {$i in $gone_poles || $j in $gone_zeros} {
            continue
        }
        lappend gone_poles $i
        lappend gone_zeros $j
        lappend doublets [list [lindex $poles $i] [lindex $zeros $j]]
    }

    # roots left
    set left_poles {}
    set i 0
    foreach pole $poles {
        if {$i ni $gone_poles} {
            lappend left_poles $pole
        }
        incr i
    }
    set left_zeros {}
    set j 0
    foreach zero $zeros {
        if {$j ni $gone_zeros} {
            lappend left_zeros $zero
        }
        incr j
    }
    list $left_poles $left_zeros $doublets
}

# once doublets are dropped, p1 is the least real pole and p2 the next by size, a complex pair counting once
proc ::dewmoc::proof::pick {poles zeros {what "the pole pick"}} {
    # well-formed and stable
    check_roots $poles pole $what
    check_roots $zeros zero $what
    if {[llength $poles] == 0} {
        ::dewmoc::refuse "$what: no pole"
    }
    foreach pole $poles {
        if {[lindex $pole 0] >= 0} {
            ::dewmoc::refuse "$what: the pole [format {%.6g%+.6gj} {*}$pole] rad/s does not lie in the left half plane, so the loop is not stable"
        }
    }

    # doublets out
    set poles [lsort -command ::dewmoc::proof::by_size $poles]
    set zeros [lsort -command ::dewmoc::proof::by_size $zeros]
    lassign [cancel $poles $zeros] left_poles left_zeros doublets

    # p1, p2 and the zero
    set first [lsearch -exact -real -index 1 $left_poles 0.0]
    if {$first < 0} {
        ::dewmoc::refuse "$what: no real pole outside the doublets"
    }
    set p1 [lindex $left_poles $first]
    set rest [lreplace $left_poles $first $first]
    if {[llength $rest] == 0} {
        ::dewmoc::refuse "$what: no second pole outside the doublets"
    }
    set p2 [upper [lindex $rest 0]]
    set zero {}
    if {[llength $left_zeros]} {
        set zero [upper [lindex $left_zeros 0]]
    }
    dict create p1 $p1 p2 $p2 zero $zero doublets $doublets
}

# pair as its upper root
proc ::dewmoc::proof::upper {root} {
    list [lindex $root 0] [expr {abs([lindex $root 1])}]
}

# OUT over INP of the open loop from .ac, as {w re im} with w in rad/s
proc ::dewmoc::proof::transfer {netlist corner out dir} {
    variable sweep
    ::dewmoc::circuit::read_netlist $netlist
    set what "open loop transfer of $netlist at [dict get $corner name]"
    set path [file join $dir transfer.txt]
    file delete $path
    set log [ngspice $dir transfer [transfer_deck $netlist $corner $out]]
    set open [printed $log v(out) $what]
    if {abs($open - $out) > 0.01} {
        ::dewmoc::refuse "$what: the open loop settles OUT at $open V, not at the follower's $out V"
    }
    lassign $sweep points first last
    read_sweep $path $first $last $what
}

proc ::dewmoc::proof::read_sweep {path first last what} {
    if {![file readable $path]} {
        ::dewmoc::refuse "$what: ngspice wrote no $path"
    }
    parse_sweep [slurp $path] $first $last "$what ($path)"
}

# the lines 'frequency re im' of wrdata, the frequency in Hz rising from first to last
proc ::dewmoc::proof::parse_sweep {text first last what} {
    variable number
    set pi [expr {acos(-1)}]
    set points {}
    set frequencies {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s+($number)\\s*\$" $line -> frequency re im]} {
            ::dewmoc::refuse "$what: '$line' is not a frequency and a complex value"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            ::dewmoc::refuse "$what: the frequency $frequency Hz does not rise"
        }
        lappend frequencies $frequency
        lappend points [list [expr {2 * $pi * $frequency}] [expr {double($re)}] [expr {double($im)}]]
    }
    if {[llength $points] < 2} {
        ::dewmoc::refuse "$what: [llength $points] points, not a sweep"
    }

    # sweep ends
    set ends [list [lindex $frequencies 0] [lindex $frequencies end]]
    foreach edge $ends expected [list $first $last] {
        if {abs($edge - $expected) > 1e-6 * $expected} {
            ::dewmoc::refuse "$what: the sweep runs from [join $ends { to }] Hz, not from $first to $last"
        }
    }
    return $points
}

# where the gain first falls through 1, in rad/s, read between two points on log scales
proc ::dewmoc::proof::crossing {points what} {
    set previous {}
    foreach point $points {
        lassign $point w re im
        set gain [expr {hypot($re, $im)}]
        if {$gain == 0} {
            ::dewmoc::refuse "$what: the gain is 0 at $w rad/s"
        }
        if {$previous ne {}} {
            lassign $previous before above
            if {$above >= 1 && $gain < 1} {
                return [expr {$before * pow($w / $before, log($above) / log($above / $gain))}]
            }
        }
        set previous [list $w $gain]
    }
    ::dewmoc::refuse "$what: the gain does not fall through 1"
}

# modified Gram-Schmidt on the columns with the right-hand side appended, which is as stable as a QR solve
proc ::dewmoc::proof::least_squares {columns rhs} {
    set count [llength $columns]
    set work [concat $columns [list $rhs]]

    # orthogonalise the columns
    for {set j 0} {$j < $count} {incr j} {
        set column [lindex $work $j]
        set norm 0.0
        foreach value $column {
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} {
            ::dewmoc::refuse "the fit's columns are not independent"
        }
        set r($j,$j) $norm
        set unit [lmap value $column {expr {$value / $norm}}]
        for {set k [expr {$j + 1}]} {$k <= $count} {incr k} {
            set other [lindex $work $k]
            set dot 0.0
            foreach u $unit value $other {
                set dot [expr {$dot + $u * $value}]
            }
            set r($j,$k) $dot
            lset work $k [lmap u $unit value $other {expr {$value - $dot * $u}}]
        }
    }

    # back substitution
    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum $r($j,$count)
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - $r($j,$k) * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / $r($j,$j)}]
    }
    return $solution
}

# principal square root
proc ::dewmoc::proof::csqrt {x} {
    lassign $x re im
    set size [expr {hypot($re, $im)}]
    set real [expr {sqrt(0.5 * ($size + $re))}]
    set imaginary [expr {sqrt(0.5 * ($size - $re))}]
    list $real [expr {$im < 0 ? -$imaginary : $imaginary}]
}

# one root by Laguerre's method, coefficients complex from the constant term up
proc ::dewmoc::proof::laguerre {coefficients start} {
    set degree [expr {[llength $coefficients] - 1}]
    set x $start
    for {set step 1} {$step <= 200} {incr step} {
        # horner with a rounding bound
        set b [lindex $coefficients end]
        set d {0.0 0.0}
        set f {0.0 0.0}
        set bound [::dewmoc::twonode::cabs $b]
        set size [::dewmoc::twonode::cabs $x]
        for {set j [expr {$degree - 1}]} {$j >= 0} {incr j -1} {
            set f [::dewmoc::twonode::cadd [::dewmoc::twonode::cmul $x $f] $d]
            set d [::dewmoc::twonode::cadd [::dewmoc::twonode::cmul $x $d] $b]
            set b [::dewmoc::twonode::cadd [::dewmoc::twonode::cmul $x $b] [lindex $coefficients $j]]
            set bound [expr {[::dewmoc::twonode::cabs $b] + $size * $bound}]
        }

        # stop at the rounding limit
        if {[::dewmoc::twonode::cabs $b] <= 1e-15 * $bound} {
            return $x
        }

        # step by the larger denominator
        set g [::dewmoc::twonode::cdiv $d $b]
        set g2 [::dewmoc::twonode::cmul $g $g]
        set h [::dewmoc::twonode::csub $g2 [::dewmoc::twonode::cdiv [::dewmoc::twonode::cadd $f $f] $b]]
        set root [csqrt [list [expr {($degree - 1) * ($degree * [lindex $h 0] - [lindex $g2 0])}] \
            [expr {($degree - 1) * ($degree * [lindex $h 1] - [lindex $g2 1])}]]]
        set plus [::dewmoc::twonode::cadd $g $root]
        set minus [::dewmoc::twonode::csub $g $root]
        set larger [expr {[::dewmoc::twonode::cabs $plus] >= [::dewmoc::twonode::cabs $minus] ? $plus : $minus}]
        if {[::dewmoc::twonode::cabs $larger] > 0} {
            set dx [::dewmoc::twonode::cdiv [list $degree 0.0] $larger]
        } else {
            set dx [list [expr {(1 + $size) * cos($step)}] [expr {(1 + $size) * sin($step)}]]
        }
        set next [::dewmoc::twonode::csub $x $dx]
        if {$next eq $x} {
            return $x
        }

        # take half a step every tenth step, to break a limit cycle
        if {$step % 10} {
            set x $next
        } else {
            set x [::dewmoc::twonode::csub $x [list [expr {0.5 * [lindex $dx 0]}] [expr {0.5 * [lindex $dx 1]}]]]
        }
    }
    ::dewmoc::refuse "Laguerre's method found no root of the polynomial $coefficients in 200 steps"
}

# the least root is divided out first, and every root is then polished on the whole polynomial
proc ::dewmoc::proof::roots {coefficients} {
    # drop zero leading coefficients
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }

    # deflate root by root
    set whole [lmap coefficient $coefficients {list [expr {double($coefficient)}] 0.0}]
    set left $whole
    set found {}
    while {[llength $left] > 1} {
        set root [laguerre $left {0.0 0.0}]
        set quotient {}
        set carry [lindex $left end]
        for {set j [expr {[llength $left] - 2}]} {$j >= 0} {incr j -1} {
            set quotient [linsert $quotient 0 $carry]
            set carry [::dewmoc::twonode::cadd [::dewmoc::twonode::cmul $root $carry] [lindex $left $j]]
        }
        lappend found $root
        set left $quotient
    }

    # polish, clearing tiny imaginary parts
    lmap root $found {
        lassign [laguerre $whole $root] re im
        expr {abs($im) <= 1e-12 * abs($re) ? [list $re 0.0] : [list $re $im]}
    }
}

# N(s) / D(s) of degrees order and order + 1 with s scaled by w0 and D(0) = 1, each pass weighing a point by
# 1 / |H D| of the pass before so that the misfit is relative (the iteration of Sanathanan and Koerner)
proc ::dewmoc::proof::rational_fit {points order w0} {
    variable passes
    # first weights 1 / |H|
    set weights [lmap point $points {
        lassign $point w re im
        expr {1.0 / hypot($re, $im)}
    }]
    for {set pass 0} {$pass < $passes} {incr pass} {
        # a column for each coefficient, with the real and imaginary part of each point in turn
        array unset column
        set rhs {}
        foreach point $points weight $weights {
            lassign $point w re im
            set x [expr {$w / $w0}]
            # (j x)^k as a + j b
            set a 1.0
            set b 0.0
            for {set k 0} {$k <= $order + 1} {incr k} {
                if {$k <= $order} {
                    lappend column($k) [expr {$weight * $a}] [expr {$weight * $b}]
                }
                if {$k > 0} {
                    lappend column([expr {$order + $k}]) [expr {-$weight * ($re * $a - $im * $b)}] \
                        [expr {-$weight * ($re * $b + $im * $a)}]
                }
                lassign [list [expr {-$b * $x}] [expr {$a * $x}]] a b
            }
            lappend rhs [expr {$weight * $re}] [expr {$weight * $im}]
        }

        # solve, then reweight
        set columns {}
        for {set k 0} {$k <= 2 * $order + 1} {incr k} {
            lappend columns $column($k)
        }
        set solution [least_squares $columns $rhs]
        set numerator [lrange $solution 0 $order]
        set denominator [concat 1.0 [lrange $solution [expr {$order + 1}] end]]
        set weights [lmap point $points {
            lassign $point w re im
            set s [list 0.0 [expr {$w / $w0}]]
            expr {1.0 / ([::dewmoc::twonode::cabs [::dewmoc::twonode::peval $denominator $s]] * hypot($re, $im))}
        }]
    }

    # worst relative misfit
    set misfit 0.0
    foreach point $points {
        lassign $point w re im
        set s [list 0.0 [expr {$w / $w0}]]
        set model [::dewmoc::twonode::cdiv [::dewmoc::twonode::peval $numerator $s] [::dewmoc::twonode::peval $denominator $s]]
        set misfit [expr {max($misfit, [distance $model [list $re $im]] / hypot($re, $im))}]
    }

    # roots back in rad/s
    set scale [list $w0 0.0]
    dict create misfit $misfit \
        zeros [lmap root [roots $numerator] {::dewmoc::twonode::cmul $root $scale}] \
        poles [lmap root [roots $denominator] {::dewmoc::twonode::cmul $root $scale}]
}

# least zero between low and high rad/s with its sign, doublets dropped as in the pick, or {} for none
proc ::dewmoc::proof::band_zero {poles zeros low high} {
    set poles [lsort -command ::dewmoc::proof::by_size $poles]
    set zeros [lsort -command ::dewmoc::proof::by_size $zeros]
    lassign [cancel $poles $zeros] left_poles left_zeros
    foreach zero $left_zeros {
        set size [::dewmoc::twonode::cabs $zero]
        if {$size >= $low && $size <= $high} {
            return [upper $zero]
        }
    }
    return {}
}

# the least order that fits the points between low and high rad/s, and the zero of that fit in the band
proc ::dewmoc::proof::fitted_zero {points low high what} {
    variable misfit_bound
    variable orders
    # points in the band
    set band {}
    foreach point $points {
        lassign $point w re im
        if {$w >= $low && $w <= $high} {
            if {hypot($re, $im) == 0} {
                ::dewmoc::refuse "$what: the gain is 0 at $w rad/s"
            }
            lappend band $point
        }
    }
    if {[llength $band] < 2 * $orders + 2} {
        ::dewmoc::refuse "$what: [llength $band] points between $low and $high rad/s, too few for a fit of order $orders"
    }

    # least order that fits
    set w0 [expr {sqrt($low * $high)}]
    set closest inf
    for {set order 1} {$order <= $orders} {incr order} {
        set fit [rational_fit $band $order $w0]
        if {[dict get $fit misfit] <= $misfit_bound} {
            return [dict create zero [band_zero [dict get $fit poles] [dict get $fit zeros] $low $high] \
                order $order misfit [dict get $fit misfit] low $low high $high \
                poles [dict get $fit poles] zeros [dict get $fit zeros]]
        }
        set closest [expr {min($closest, [dict get $fit misfit])}]
    }
    ::dewmoc::refuse "$what: no fit up to order $orders comes within $misfit_bound of the points between\
        [format %.4g $low] and [format %.4g $high] rad/s; the closest misses by [format %.3g $closest]"
}

# the zero of Rz and Cc without .pz, from the open loop's .ac
proc ::dewmoc::proof::fit_zero {netlist corner out dir} {
    sweep_zero [transfer $netlist $corner $out $dir] "fit of the open loop of $netlist at [dict get $corner name]"
}

# fitted zero around the crossover
proc ::dewmoc::proof::sweep_zero {points what} {
    variable span
    set crossover [crossing $points $what]
    set low [expr {$crossover / $span}]
    set high [expr {$crossover * $span}]
    if {$low < [lindex $points 0 0] || $high > [lindex $points end 0]} {
        ::dewmoc::refuse "$what: the band from [format %.4g $low] to [format %.4g $high] rad/s leaves the sweep"
    }
    dict merge [dict create crossover $crossover] [fitted_zero $points $low $high $what]
}

# the loop bench on a netlist at one corner, run by signoff as it stands
proc ::dewmoc::proof::bench {netlist corner dir} {
    if {[auto_execok signoff] eq {}} {
        ::dewmoc::refuse "signoff is not on this machine"
    }

    # bench from the project root
    set name [dict get $corner name]
    file mkdir $dir
    set here [pwd]
    cd $::dewmoc::root
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 signoff sim signoff/miller_opamp.toml loop \
        --corner $name --schematic --samples 0 -j 1 -D schematic=[file normalize $netlist] \
        --out [file normalize $dir] 2>@1} log]
    cd $here
    write [file join $dir sim.log] $log

    # figures of this corner
    set what "loop bench on $netlist at $name"
    set printed [sim_figures $log loop "$what (see $dir/sim.log)"]
    if {![dict exists $printed $name]} {
        ::dewmoc::refuse "$what printed no figures (exit [expr {$status ? {non-zero} : 0}]); see $dir/sim.log"
    }
    set result [dict create]
    dict for {figure value} [dict get $printed $name] {
        dict set result [lindex [split $figure .] 1] $value
    }
    foreach key {ugf_mhz pm_deg} {
        if {![dict exists $result $key]} {
            ::dewmoc::refuse "$what gave no $key; see $dir/sim.log"
        }
    }
    return $result
}

# the figures signoff sim prints in lines such as 'loop tt: gain_db=95.318, ugf_mhz=4.5448', for the named
# benches, by corner and bench.figure; a line of those benches that does not read so is refused
proc ::dewmoc::proof::sim_figures {text benches what} {
    variable number
    set result [dict create]
    foreach line [split $text \n] {
        if {[lindex [split $line] 0] ni $benches || [regexp {^\S+ \S+ mismatch: } $line]} {
            continue
        }
        if {![regexp {^(\S+) (\S+): (.+)$} $line -> bench corner pairs]} {
            ::dewmoc::refuse "$what: unread line of signoff sim: $line"
        }
        foreach pair [split $pairs ,] {
            if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} {
                ::dewmoc::refuse "$what: unread figure '[string trim $pair]' in the line: $line"
            }
            dict set result $corner $bench.$name $value
        }
    }
    return $result
}

# p1, p2 and the zero of the two-node model, and the crossover and margin with the first stage's roots added
proc ::dewmoc::proof::model_figures {params stage what} {
    set exact [::dewmoc::twonode::exact $params]
    set loop [::dewmoc::twonode::margin $params [::dewmoc::twonode::with_mirror $exact $stage]]
    foreach key {ugf_hz pm_deg} {
        if {![dict exists $loop $key]} {
            ::dewmoc::refuse "$what: [dict get $loop reason]"
        }
    }
    set roots [pick [dict get $exact poles] [dict get $exact zeros] $what]
    dict create p1 [dict get $roots p1] p2 [dict get $roots p2] zero [dict get $roots zero] \
        ugf [expr {[dict get $loop ugf_hz] / 1e6}] pm [dict get $loop pm_deg]
}

proc ::dewmoc::proof::disagreement {figure value reference} {
    if {$value eq {} || $reference eq {}} {
        return inf
    }
    switch -- $figure {
        pm {
            return [expr {abs($value - $reference)}]
        }
        ugf {
            return [expr {abs($value - $reference) / abs($reference)}]
        }
        default {
            return [expr {[distance $value $reference] / [::dewmoc::twonode::cabs $reference]}]
        }
    }
}

# the zero of .pz is kept in the result beside the fitted zero, which is the one judged
proc ::dewmoc::proof::compare {netlist corner dir} {
    set name [dict get $corner name]
    set design [::dewmoc::circuit::read_netlist $netlist]

    # tool and op-fed model
    set evaluation [::dewmoc::circuit::evaluate $design $corner]
    set tool [model_figures [dict get $evaluation params] [dict get $evaluation first_stage_transfer] "the tool at $name"]

    set point [operating_point $netlist $corner [file join $dir op]]
    set linked [params $point $corner]
    set model [model_figures [dict get $linked params] [dict get $linked first_stage_transfer] "the op-fed model at $name"]

    # ngspice and bench references
    set roots [pole_zero $netlist $corner [dict get $point out] [file join $dir pz]]
    set picked [pick [dict get $roots poles] [dict get $roots zeros] "poles and zeros of $netlist at $name"]
    set fit [fit_zero $netlist $corner [dict get $point out] [file join $dir ac]]
    set loop [bench $netlist $corner [file join $dir loop]]
    set reference [dict create p1 [dict get $picked p1] p2 [dict get $picked p2] zero [dict get $fit zero] \
        ugf [dict get $loop ugf_mhz] pm [dict get $loop pm_deg]]

    # verdict per figure
    set result [dict create corner $name netlist $netlist doublets [dict get $picked doublets] \
        returned [list [dict get $roots returned_poles] [dict get $roots returned_zeros]] \
        confirmed [list [llength [dict get $roots poles]] [llength [dict get $roots zeros]]] \
        pz_zero [dict get $picked zero] fit [dict remove $fit poles zeros]]
    set passed 1
    foreach figure {p1 p2 zero ugf pm} {
        set verdict [judge $figure [dict get $tool $figure] [dict get $model $figure] [dict get $reference $figure]]
        set passed [expr {$passed && [dict get $verdict pass]}]
        dict set result $figure $verdict
    }
    dict set result pass $passed
    return $result
}

# the tool and the op-fed model against a reference, the worse of the two deciding
proc ::dewmoc::proof::judge {figure tool model reference} {
    variable tolerances
    if {![dict exists $tolerances $figure]} {
        ::dewmoc::refuse "the proof has no tolerance for $figure"
    }
    set by_tool [disagreement $figure $tool $reference]
    set by_model [disagreement $figure $model $reference]
    set worst [expr {max($by_tool, $by_model)}]
    dict create tool $tool model $model [expr {$figure in {ugf pm} ? "bench" : "pz"}] $reference \
        tool_disagreement $by_tool model_disagreement $by_model disagreement $worst \
        pass [expr {$worst <= [dict get $tolerances $figure]}]
}
