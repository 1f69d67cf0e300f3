namespace eval ::dewmoc::proof {
    # op variables of the kit's PSP model, in the order they are printed
    variable quantities {ids gm gds cgg cgs cgd cgb cgsol cgdol lp_cgbov cjd cdg}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # relative for the roots and the crossover, degrees for the margin
    variable tolerances {p1 0.15 p2 0.15 zero 0.15 ugf 0.15 pm 3.0}
    # a pole and a zero this close, relative to the pole, cancel in the transfer
    variable doublet 0.02
    # two .pz runs must return a root this close, relative to its size, for it to count
    variable agreement 1e-8
    # ohms between the input source and INP in the second .pz run
    variable series 1.0
}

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

proc ::dewmoc::proof::mos_instances {design} {
    lmap name [dict keys $design] {
        expr {[dict get $design $name kind] in {sg13_hv_nmos sg13_hv_pmos} ? $name : [continue]}
    }
}

proc ::dewmoc::proof::device_path {design name} {
    format "@n.xdut.%s.n%s" [string tolower $name] [dict get $design $name kind]
}

# the corner's kit sections, temperature and bench parameters, as signoff writes them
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

# one ngspice run in its own folder with the kit's .spiceinit, which reads PDK
proc ::dewmoc::proof::ngspice {dir name deck} {
    if {[auto_execok ngspice] eq {}} {
        ::dewmoc::refuse "ngspice is not on this machine"
    }
    set spiceinit [file join [file dirname [::dewmoc::passives::folder]] .spiceinit]
    if {![file readable $spiceinit]} {
        ::dewmoc::refuse "the kit has no $spiceinit"
    }
    file mkdir $dir
    file copy -force $spiceinit [file join $dir .spiceinit]
    write [file join $dir $name.sp] $deck
    set here [pwd]
    cd $dir
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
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

# a value printed as 'name = number', which must be there once
proc ::dewmoc::proof::printed {log name what} {
    variable number
    set pattern "^[regsub -all {[][().@]} $name {\\&}] = (.*)$"
    set found [regexp -all -inline -line -- $pattern $log]
    if {[llength $found] == 0} {
        ::dewmoc::refuse "$what: ngspice printed no $name"
    }
    if {[llength $found] > 2} {
        ::dewmoc::refuse "$what: ngspice printed $name more than once"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp "^$number$" $value]} {
        ::dewmoc::refuse "$what: $name is '$value', not a number"
    }
    return $value
}

# the follower at vcm, as benches/operating_point.sh and benches/op.sp set it up
proc ::dewmoc::proof::operating_point_deck {design netlist corner} {
    variable quantities
    set lines [list "miller_opamp operating point at [dict get $corner name]" [header $corner] \
        ".include [file normalize $netlist]" \
        "xdut inp out out vdd 0 miller_opamp" "vdd vdd 0 {vdd}" "vin inp 0 {vcm}" "cl out 0 {cload}" \
        ".nodeset v(out) = {vcm}" ".option reltol = 1e-5" \
        ".control" "set numdgt = 12" "op" "print v(out)"]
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

# the printed values with the meanings of the tool's tables: the intrinsic charges of PSP plus the
# overlaps, which hold the outer fringe, and the gate-bulk overlap, which PSP gives per finger
proc ::dewmoc::proof::parse_operating_point {log design what} {
    variable quantities
    set out [printed $log v(out) $what]
    set devices [dict create]
    foreach name [mos_instances $design] {
        set path [device_path $design $name]
        foreach quantity $quantities {
            set $quantity [printed $log $path\[$quantity\] $what]
        }
        # a model whose gate charge is not the sum of its parts would not mean what the tables mean
        if {abs($cgg - ($cgs + $cgd + $cgb)) > 1e-3 * abs($cgg)} {
            ::dewmoc::refuse "$what: $name has cgg = $cgg, not cgs + cgd + cgb = [expr {$cgs + $cgd + $cgb}]"
        }
        set ng [dict get $design $name ng]
        dict set devices $name [dict create id $ids gm $gm gds $gds \
            cgg [expr {$cgg + $cgsol + $cgdol + $ng * $lp_cgbov}] cgs [expr {$cgs + $cgsol}] \
            cgd [expr {$cgd + $cgdol}] cdg $cdg cjd $cjd]
    }
    dict create out $out devices $devices design $design
}

# the two-node params and the first stage by the tool's own formulas, fed by ngspice's operating point
proc ::dewmoc::proof::params {point corner} {
    set design [dict get $point design]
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
proc ::dewmoc::proof::pole_zero_deck {netlist corner out {series 0}} {
    # ngspice takes a source on INP without an ac value for a short of the input and aborts .pz
    if {$series > 0} {
        set input [list "vin src 0 dc {vcm}" "rin src inp $series"]
    } else {
        set input [list "vin inp 0 dc {vcm} ac 1"]
    }
    join [list "miller_opamp poles and zeros at [dict get $corner name]" [header $corner] \
        ".include [file normalize $netlist]" \
        "xdut inp inn out vdd 0 miller_opamp" "vdd vdd 0 {vdd}" {*}$input "vinn inn 0 dc $out" \
        "cl out 0 {cload}" ".nodeset v(out) = $out" ".option reltol = 1e-5" \
        ".control" "set numdgt = 12" "op" "print v(out)" "pz inp 0 out 0 vol pz" "print all" ".endc" ".end"] \n
}

# the .pz search of ngspice gets lost on this netlist and returns stray roots, more zeros than poles and at
# times unstable poles; driving INP through 1 Ohm moves the stray roots and not the circuit's, so only roots
# that both runs return count
proc ::dewmoc::proof::pole_zero {netlist corner out dir} {
    variable series
    ::dewmoc::circuit::read_netlist $netlist
    set what "poles and zeros of $netlist at [dict get $corner name]"
    set runs {}
    foreach {name resistance} [list pz 0 pz_series $series] {
        set log [ngspice $dir $name [pole_zero_deck $netlist $corner $out $resistance]]
        set open [printed $log v(out) "$what ($name)"]
        if {abs($open - $out) > 0.01} {
            ::dewmoc::refuse "$what ($name): the open loop settles OUT at $open V, not at the follower's $out V"
        }
        lappend runs [parse_pole_zero $log "$what ($name)"]
    }
    lassign $runs first second
    set result [dict create]
    foreach kind {poles zeros} {
        dict set result $kind [confirmed [dict get $first $kind] [dict get $second $kind]]
        dict set result returned_$kind [list [llength [dict get $first $kind]] [llength [dict get $second $kind]]]
    }
    return $result
}

# every pole(N) and zero(N) line, in rad/s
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

# where a search of ngspice starts: real powers of ten, and the imaginary parts 1e4, 1e8 and 1e12 of its complex
# guesses; a search that stalls returns its start point as a root, the same in every run
proc ::dewmoc::proof::search_point {root} {
    lassign $root re im
    if {$im != 0} {
        foreach start {1e4 1e8 1e12} {
            if {abs(abs($im) - $start) <= 1e-9 * $start} {
                return 1
            }
        }
        return 0
    }
    if {$re == 0} {
        return 0
    }
    set decade [expr {pow(10.0, round(log10(abs($re))))}]
    expr {abs(abs($re) - $decade) <= 1e-9 * $decade}
}

# the roots of the first run that the second returns as well, each root of the second used once, start points left out
proc ::dewmoc::proof::confirmed {first second} {
    variable agreement
    set kept {}
    set left $second
    foreach root $first {
        if {[search_point $root]} {
            continue
        }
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

# p1, p2 and the zero among many roots in rad/s: doublets go, p1 is the least real pole left, p2 the next pole
# by size with a complex pair counted once, and the zero the least zero left with its sign
proc ::dewmoc::proof::pick {poles zeros {what "the pole pick"}} {
    variable doublet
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
    set poles [lsort -command ::dewmoc::proof::by_size $poles]
    set zeros [lsort -command ::dewmoc::proof::by_size $zeros]

    # doublets, the closest pair first so that a zero between two poles goes with the nearer one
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

# one root of a complex pair stands for both
proc ::dewmoc::proof::upper {root} {
    list [lindex $root 0] [expr {abs([lindex $root 1])}]
}

# the loop bench on a netlist at one corner, run by signoff as it stands
proc ::dewmoc::proof::bench {netlist corner dir} {
    if {[auto_execok signoff] eq {}} {
        ::dewmoc::refuse "signoff is not on this machine"
    }
    set name [dict get $corner name]
    file mkdir $dir
    set here [pwd]
    cd $::dewmoc::root
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 signoff sim signoff/miller_opamp.toml loop \
        --corner $name --schematic --samples 0 -j 1 -D schematic=[file normalize $netlist] \
        --out [file normalize $dir] 2>@1} log]
    cd $here
    write [file join $dir sim.log] $log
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

# how far a figure lies from its reference: relative for roots and the crossover, degrees for the margin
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

# the tool's figures from its tables, and the two-node model fed by the op of ngspice, against the roots of
# .pz and the crossover and margin of the loop bench
proc ::dewmoc::proof::compare {netlist corner dir} {
    set name [dict get $corner name]
    set design [::dewmoc::circuit::read_netlist $netlist]

    # tool and op-fed model
    set evaluation [::dewmoc::circuit::evaluate $design $corner]
    set tool [model_figures [dict get $evaluation params] [dict get $evaluation first_stage_transfer] "the tool at $name"]

    set point [operating_point $netlist $corner [file join $dir op]]
    set linked [params $point $corner]
    set model [model_figures [dict get $linked params] [dict get $linked first_stage_transfer] "the op-fed model at $name"]

    # .pz and the loop bench
    set roots [pole_zero $netlist $corner [dict get $point out] [file join $dir pz]]
    set picked [pick [dict get $roots poles] [dict get $roots zeros] "poles and zeros of $netlist at $name"]
    set loop [bench $netlist $corner [file join $dir loop]]
    set reference [dict create p1 [dict get $picked p1] p2 [dict get $picked p2] zero [dict get $picked zero] \
        ugf [dict get $loop ugf_mhz] pm [dict get $loop pm_deg]]

    # verdicts
    set result [dict create corner $name netlist $netlist doublets [dict get $picked doublets] \
        returned [list [dict get $roots returned_poles] [dict get $roots returned_zeros]] \
        confirmed [list [llength [dict get $roots poles]] [llength [dict get $roots zeros]]]]
    set passed 1
    foreach figure {p1 p2 zero ugf pm} {
        set verdict [judge $figure [dict get $tool $figure] [dict get $model $figure] [dict get $reference $figure]]
        set passed [expr {$passed && [dict get $verdict pass]}]
        dict set result $figure $verdict
    }
    dict set result pass $passed
    return $result
}

# the tool and the op-fed model against a reference; the worse of the two decides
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
