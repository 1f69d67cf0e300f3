namespace eval ::dewmoc::tables {
    # table files
    variable folder [file join $::dewmoc::root tables]
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}

    # table columns
    variable columns {l_um vsb vds vgs id_w gm_id gds_id cgg_w cgs_w cgd_w cdg_w cjd_w}
    variable quantities {id_w gm_id gds_id cgg_w cgs_w cgd_w cdg_w cjd_w}
    variable per_finger {cgbov_f cfr_f cfrd_f}

    # tables and kit rules read
    variable loaded {}
    variable kits {}

    # a row of twelve numbers
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row "\[ \t\]*${number}(?:\[ \t\]+${number}){11}\[ \t\]*"

    # ln(id_w) stands in for id_w in every interpolation, so its end slopes along vgs and vds are gm_id and gds_id
    variable gate_modes {{slope 1} pchip pchip pchip pchip pchip pchip pchip}
    variable drain_modes {{slope 2} pchip log pchip pchip log pchip pchip}
    variable body_modes {pchip pchip pchip pchip pchip pchip pchip pchip}
}

proc ::dewmoc::tables::forget {} {
    variable loaded
    variable kits
    set loaded {}
    set kits {}
}

proc ::dewmoc::tables::path {device process temp} {
    variable folder
    variable devices
    variable processes
    variable temperatures
    if {$device ni $devices} {
        ::dewmoc::refuse "device '$device' has no tables (one of $devices)"
    }
    if {$process ni $processes} {
        ::dewmoc::refuse "process '$process' has no tables (one of $processes)"
    }
    if {$temp ni $temperatures} {
        ::dewmoc::refuse "temperature '$temp' has no tables (one of $temperatures)"
    }
    set label [expr {$temp eq "-40" ? "m40" : $temp}]
    file join $folder $device ${process}_$label.tsv.gz
}

proc ::dewmoc::tables::table {device process temp} {
    variable loaded
    set path [path $device $process $temp]
    if {![dict exists $loaded $path]} {
        dict set loaded $path [read_table $path]
    }
    dict get $loaded $path
}

proc ::dewmoc::tables::read_table {path} {
    set text [read_text $path]
    set header [read_header $path $text]
    set first [dict get $header first]
    set values [read_rows $path [string range $text [dict get $header start] end] $first]
    set grid [find_grid $path $values]
    check_grid $path $values $first $grid
    set constants [finger_constants $path [dict get $header finger] [dict get $grid lengths]]
    dict create path $path reference [dict get $header reference] {*}$grid constants $constants values $values
}

proc ::dewmoc::tables::read_text {path} {
    if {![file exists $path]} {
        ::dewmoc::refuse "no table $path (char/all writes sf and fs at 27 C only)"
    }
    if {[catch {
        set handle [open $path rb]
        set data [read $handle]
        close $handle
    } message]} {
        ::dewmoc::refuse "table $path cannot be read: $message"
    }
    if {[catch {zlib gunzip $data} text]} {
        ::dewmoc::refuse "table $path is not a complete gzip file: $text"
    }
    return $text
}

# header fields, with its line count (first) and the offset where the rows start (start)
proc ::dewmoc::tables::read_header {path text} {
    variable columns
    variable per_finger
    set reference {}
    set finger {}
    set seen_columns 0
    set first 0
    set start 0
    while {[string index $text $start] eq "#"} {
        # next header line
        set end [string first \n $text $start]
        if {$end < 0} {
            set end [string length $text]
        }
        set line [string range $text $start $end-1]
        set start [expr {$end + 1}]
        incr first
        set words [regexp -all -inline {\S+} $line]

        # title line
        if {$first == 1 && ![string match "# written by char/sweep *" $line]} {
            ::dewmoc::refuse "table $path line 1: does not begin with '# written by char/sweep'"
        }

        # reference, columns, constants
        if {[lindex $words 1] eq "reference"} {
            lassign $words - - w_name width ng_name fingers
            if {[llength $words] != 6 || $w_name ne "w_um" || $ng_name ne "ng" || ![is_number $width]
                    || $width <= 0 || ![string is integer -strict $fingers] || $fingers < 1} {
                ::dewmoc::refuse "table $path line $first: '$line' is not '# reference w_um W ng NG'"
            }
            set reference [list $width $fingers]
        } elseif {[lindex $words 1] eq "columns"} {
            if {[lrange $words 2 end] ne $columns} {
                ::dewmoc::refuse "table $path line $first: columns are '[lrange $words 2 end]', not '$columns'"
            }
            set seen_columns 1
        } elseif {[lindex $words 1] in $per_finger} {
            set pairs [lrange $words 2 end]
            if {[llength $pairs] == 0 || [llength $pairs] % 2} {
                ::dewmoc::refuse "table $path line $first: [lindex $words 1] does not hold pairs of l_um and value"
            }
            foreach value $pairs {
                if {![is_number $value]} {
                    ::dewmoc::refuse "table $path line $first: [lindex $words 1] holds '$value', not a number"
                }
            }
            dict set finger [lindex $words 1] $pairs
        }
    }

    # required lines
    if {$first == 0} {
        ::dewmoc::refuse "table $path line 1: no header"
    }
    if {!$seen_columns} {
        ::dewmoc::refuse "table $path: header has no '# columns' line"
    }
    if {![llength $reference]} {
        ::dewmoc::refuse "table $path: header has no '# reference' line"
    }
    foreach name $per_finger {
        if {![dict exists $finger $name]} {
            ::dewmoc::refuse "table $path: header has no '# $name' line"
        }
    }
    dict create reference $reference finger $finger first $first start $start
}

# rows as one flat list
proc ::dewmoc::tables::read_rows {path body first} {
    variable columns
    variable row

    # first garbled row
    if {![regexp "^(?:$row\n)*(?:$row)?\$" $body]} {
        set line_number $first
        foreach line [split $body \n] {
            incr line_number
            if {![regexp "^$row\$" $line]} {
                ::dewmoc::refuse "table $path line $line_number: [garbled $line]"
            }
        }
    }

    # row count
    set values $body
    set stride [llength $columns]
    set count [expr {[llength $values] / $stride}]
    if {$count == 0} {
        ::dewmoc::refuse "table $path: no rows after the header"
    }
    return $values
}

# grid axes from the first rows, in the order l_um, vsb, vds, vgs
proc ::dewmoc::tables::find_grid {path values} {
    variable columns
    set stride [llength $columns]
    set count [expr {[llength $values] / $stride}]

    # axes, fastest first
    set gates [axis $values $stride $count 1 3]
    set ng [llength $gates]
    set drains [axis $values $stride $count $ng 2]
    set nd [llength $drains]
    set bodies [axis $values $stride $count [expr {$ng * $nd}] 1]
    set nb [llength $bodies]
    set lengths [axis $values $stride $count [expr {$ng * $nd * $nb}] 0]

    # rising axes
    foreach grid {lengths bodies drains gates} name {l_um vsb vds vgs} {
        set previous {}
        foreach value [set $grid] {
            if {$previous ne "" && $value <= $previous} {
                ::dewmoc::refuse "table $path: $name values [set $grid] do not rise"
            }
            set previous $value
        }
    }

    # rows for the whole grid
    set needed [expr {[llength $lengths] * $nb * $nd * $ng}]
    if {$count != $needed} {
        ::dewmoc::refuse "table $path: $count rows, but the grid of [llength $lengths] l_um, $nb vsb, $nd vds\
            and $ng vgs needs $needed"
    }
    dict create lengths $lengths bodies $bodies drains $drains gates $gates
}

# values of column, every step rows, while the columns before it hold the first row's values
proc ::dewmoc::tables::axis {values stride count step column} {
    set first [lrange $values 0 $column-1]
    set axis {}
    for {set r 0} {$r < $count} {incr r $step} {
        set at [expr {$r * $stride}]
        foreach value [lrange $values $at [expr {$at + $column - 1}]] start $first {
            if {$value != $start} {
                return $axis
            }
        }
        lappend axis [lindex $values [expr {$at + $column}]]
    }
    return $axis
}

# rows on their grid points
proc ::dewmoc::tables::check_grid {path values first grid} {
    variable columns
    set stride [llength $columns]
    dict with grid {}
    set at 0
    set r 0
    foreach l $lengths {
        foreach b $bodies {
            foreach d $drains {
                foreach g $gates {
                    lassign [lrange $values $at $at+4] lr br dr gr id
                    if {$lr != $l || $br != $b || $dr != $d || $gr != $g} {
                        ::dewmoc::refuse "table $path line [expr {$first + $r + 1}]: row at l_um $lr vsb $br vds $dr\
                            vgs $gr where the grid has l_um $l vsb $b vds $d vgs $g"
                    }
                    if {$id <= 0} {
                        ::dewmoc::refuse "table $path line [expr {$first + $r + 1}]: id_w $id is not positive"
                    }
                    incr r
                    incr at $stride
                }
            }
        }
    }
}

# per-finger constants by length
proc ::dewmoc::tables::finger_constants {path finger lengths} {
    variable per_finger
    set constants {}
    foreach name $per_finger {
        set list {}
        foreach l $lengths {
            set found {}
            foreach {length value} [dict get $finger $name] {
                if {$length == $l} {
                    set found $value
                }
            }
            if {$found eq ""} {
                ::dewmoc::refuse "table $path: $name has no value for l_um $l"
            }
            lappend list $found
        }
        dict set constants $name $list
    }
    return $constants
}

# why a row is garbled
proc ::dewmoc::tables::garbled {line} {
    variable columns
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $columns]} {
        return "[llength $fields] fields, not [llength $columns]"
    }
    foreach field $fields name $columns {
        if {![is_number $field]} {
            return "$name '$field' is not a number"
        }
    }
    return "'$line' is not a row"
}

proc ::dewmoc::tables::lengths {device process temp} {
    dict get [table $device $process $temp] lengths
}

proc ::dewmoc::tables::is_number {value} {
    variable number
    regexp "^${number}\$" $value
}

proc ::dewmoc::tables::numeric {name value} {
    if {![is_number [string trim $value]]} {
        ::dewmoc::refuse "$name '$value' is not a number"
    }
}

proc ::dewmoc::tables::length_index {data where l} {
    numeric l $l
    set index 0
    foreach length [dict get $data lengths] {
        if {abs($length - $l) <= 1e-9 * $length} {
            return $index
        }
        incr index
    }
    ::dewmoc::refuse "l $l um is not a table length of $where ([dict get $data lengths])"
}

# step holding x and fraction
proc ::dewmoc::tables::bracket {grid name x where} {
    numeric $name $x

    # grid range
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack 1e-9
    if {$x < $low - $slack || $x > $high + $slack} {
        set range [expr {$low == $high ? "$low only" : "$low to $high"}]
        ::dewmoc::refuse "$name $x V is outside the table of $where ($range)"
    }

    # single point
    set count [llength $grid]
    if {$count == 1} {
        return {0 0.0}
    }

    # step and fraction
    set index 0
    while {$index < $count - 2 && $x > [lindex $grid $index+1]} {
        incr index
    }
    set start [lindex $grid $index]
    set step [expr {double([lindex $grid $index+1]) - $start}]
    list $index [expr {min(1.0, max(0.0, ($x - $start) / $step))}]
}

# end slopes of a cubic, limited so that it never overshoots its ends (Fritsch and Carlson), because the
# gm_id of an off device can be far from the slope between its rows
proc ::dewmoc::tables::limit {m0 m1 secant} {
    if {$secant == 0} {
        return {0.0 0.0}
    }
    set alpha [expr {max(0.0, $m0 / $secant)}]
    set beta [expr {max(0.0, $m1 / $secant)}]
    set size [expr {hypot($alpha, $beta)}]
    if {$size > 3} {
        set alpha [expr {3 * $alpha / $size}]
        set beta [expr {3 * $beta / $size}]
    }
    list [expr {$alpha * $secant}] [expr {$beta * $secant}]
}

# slope at a grid point from the secants either side, zero at an extremum (Fritsch and Butland)
proc ::dewmoc::tables::inner_slope {before after left right} {
    if {$left * $right <= 0} {
        return 0.0
    }
    set w1 [expr {2 * $after + $before}]
    set w2 [expr {$after + 2 * $before}]
    expr {($w1 + $w2) / ($w1 / $left + $w2 / $right)}
}

# cubic through rows of a grid keyed by index, at fraction t of the step after index. A mode {slope K}
# takes the end slopes from quantity K of the two rows, log works on logarithms where every row is
# positive, and pchip works on the values.
proc ::dewmoc::tables::curve {grid index t rows modes} {
    set x0 [lindex $grid $index]
    set x1 [lindex $grid $index+1]
    # force doubles, because expr divides integers as integers and a table may be written without decimal points
    set h [expr {double($x1) - $x0}]
    set a [dict get $rows $index]
    set b [dict get $rows [expr {$index + 1}]]

    # neighbour rows
    set previous [expr {$index - 1}]
    set next [expr {$index + 2}]
    set hp [expr {[dict exists $rows $previous] ? double($x0) - [lindex $grid $previous] : 0}]
    set hn [expr {[dict exists $rows $next] ? double([lindex $grid $next]) - $x1 : 0}]
    set p [expr {$hp ? [dict get $rows $previous] : {}}]
    set n [expr {$hn ? [dict get $rows $next] : {}}]

    # hermite basis
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set h00 [expr {2*$t3 - 3*$t2 + 1}]
    set h10 [expr {($t3 - 2*$t2 + $t) * $h}]
    set h01 [expr {3*$t2 - 2*$t3}]
    set h11 [expr {($t3 - $t2) * $h}]

    # each quantity
    set result {}
    set q 0
    foreach mode $modes {
        set y0 [lindex $a $q]
        set y1 [lindex $b $q]
        set yp [lindex $p $q]
        set yn [lindex $n $q]
        set logarithm [expr {$mode eq "log" && $y0 > 0 && $y1 > 0 && (!$hp || $yp > 0) && (!$hn || $yn > 0)}]
        if {$logarithm} {
            set y0 [expr {log($y0)}]
            set y1 [expr {log($y1)}]
            set yp [expr {$hp ? log($yp) : 0}]
            set yn [expr {$hn ? log($yn) : 0}]
        }
        set secant [expr {($y1 - $y0) / $h}]
        if {[lindex $mode 0] eq "slope"} {
            set k [lindex $mode 1]
            lassign [limit [lindex $a $k] [lindex $b $k] $secant] m0 m1
        } else {
            set m0 [expr {$hp ? [inner_slope $hp $h [expr {($y0 - $yp) / $hp}] $secant] : $secant}]
            set m1 [expr {$hn ? [inner_slope $h $hn $secant [expr {($yn - $y1) / $hn}]] : $secant}]
        }
        set y [expr {$h00 * $y0 + $h10 * $m0 + $h01 * $y1 + $h11 * $m1}]
        lappend result [expr {$logarithm ? exp($y) : $y}]
        incr q
    }
    return $result
}

# grid rows a cubic reads
proc ::dewmoc::tables::span {index t count} {
    if {$count == 1 || $t == 0} {
        return [list $index $index]
    }
    if {$t == 1} {
        return [list [expr {$index + 1}] [expr {$index + 1}]]
    }
    list [expr {max(0, $index - 1)}] [expr {min($count - 1, $index + 2)}]
}

# quantities at one grid vgs
proc ::dewmoc::tables::row_at {data li gi drain body} {
    variable drain_modes
    variable body_modes
    variable columns
    variable quantities
    set stride [llength $columns]
    set values [dict get $data values]
    set ng [llength [dict get $data gates]]
    set drains [dict get $data drains]
    set bodies [dict get $data bodies]
    set nd [llength $drains]
    set nb [llength $bodies]

    # rows the cubics read
    lassign $drain di dt
    lassign $body bi bt
    lassign [span $di $dt $nd] d0 d1
    lassign [span $bi $bt $nb] b0 b1

    # along vds, then across vsb
    set across {}
    for {set b $b0} {$b <= $b1} {incr b} {
        set along {}
        for {set d $d0} {$d <= $d1} {incr d} {
            set low [expr {((($li * $nb + $b) * $nd + $d) * $ng + $gi) * $stride + 4}]
            set row [lrange $values $low [expr {$low + [llength $quantities] - 1}]]
            lset row 0 [expr {log([lindex $row 0])}]
            dict set along $d $row
        }
        if {$d0 != $d1} {
            set row [curve $drains $di $dt $along $drain_modes]
        }
        dict set across $b $row
    }
    if {$b0 != $b1} {
        set row [curve $bodies $bi $bt $across $body_modes]
    }
    return $row
}

proc ::dewmoc::tables::point {device process temp l vgs vds vsb} {
    variable quantities
    variable gate_modes
    set data [table $device $process $temp]
    set where "$device $process $temp"

    # steps around the point
    set li [length_index $data $where $l]
    set gates [dict get $data gates]
    lassign [bracket $gates vgs $vgs $where] gi gt
    set drain [bracket [dict get $data drains] vds $vds $where]
    set body [bracket [dict get $data bodies] vsb $vsb $where]

    # along vgs
    lassign [span $gi $gt [llength $gates]] g0 g1
    set rows {}
    for {set g $g0} {$g <= $g1} {incr g} {
        dict set rows $g [row_at $data $li $g $drain $body]
    }
    set result [expr {$g0 == $g1 ? [dict get $rows $g0] : [curve $gates $gi $gt $rows $gate_modes]}]

    # id_w from its logarithm
    lset result 0 [expr {exp([lindex $result 0])}]
    set point {}
    foreach name $quantities value $result {
        dict set point $name $value
    }
    return $point
}

# vgs that gives id_w, found by bisection on the same interpolation as point
proc ::dewmoc::tables::vgs_for {device process temp l id_w vds vsb} {
    variable gate_modes
    numeric id_w $id_w
    if {$id_w <= 0} {
        ::dewmoc::refuse "id_w $id_w A/um is not positive"
    }
    set data [table $device $process $temp]
    set where "$device $process $temp"
    set li [length_index $data $where $l]
    set drain [bracket [dict get $data drains] vds $vds $where]
    set body [bracket [dict get $data bodies] vsb $vsb $where]
    set target [expr {log($id_w)}]
    set gates [dict get $data gates]
    set count [llength $gates]

    # grid step by bisection
    set low_index 0
    set high_index [expr {$count - 1}]
    set rows [dict create $low_index [row_at $data $li $low_index $drain $body] \
        $high_index [row_at $data $li $high_index $drain $body]]
    set lowest [lindex [dict get $rows $low_index] 0]
    set highest [lindex [dict get $rows $high_index] 0]
    if {$target < $lowest || $target > $highest} {
        ::dewmoc::refuse [format "id_w %g A/um is outside the table of %s at l %s um vds %s vsb %s (%.5g to %.5g)" \
            $id_w $where $l $vds $vsb [expr {exp($lowest)}] [expr {exp($highest)}]]
    }
    while {$high_index - $low_index > 1} {
        set middle [expr {($low_index + $high_index) / 2}]
        dict set rows $middle [row_at $data $li $middle $drain $body]
        if {[lindex [dict get $rows $middle] 0] < $target} {
            set low_index $middle
        } else {
            set high_index $middle
        }
    }

    # rows the cubic reads
    set gi $low_index
    lassign [span $gi 0.5 $count] g0 g1
    for {set g $g0} {$g <= $g1} {incr g} {
        if {![dict exists $rows $g]} {
            dict set rows $g [row_at $data $li $g $drain $body]
        }
    }

    # fraction by bisection
    set low 0.0
    set high 1.0
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [curve $gates $gi $middle $rows $gate_modes] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $gates $gi]
    expr {$start + ([lindex $gates $gi+1] - $start) * ($low + $high) / 2}
}

# spice card with continuations
proc ::dewmoc::tables::card {lines pattern} {
    set card {}
    foreach line $lines {
        if {[llength $card]} {
            if {![string match +* $line]} {
                break
            }
            append card " " [string range $line 1 end]
        } elseif {[regexp -nocase $pattern $line]} {
            set card $line
        }
    }
    return $card
}

proc ::dewmoc::tables::read_lines {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        ::dewmoc::refuse "kit model $path cannot be read: $message"
    }
    split $text \n
}

# kit geometry rules per device
proc ::dewmoc::tables::kit {device} {
    variable kits
    global env
    if {[dict exists $kits $device]} {
        return [dict get $kits $device]
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ::dewmoc::refuse "PDK_ROOT is not set, so the kit's geometry rules for $device cannot be read"
    }

    # subckt rules
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set path [file join $models sg13g2_moshv_mod.lib]
    set lines [read_lines $path]
    set header [card $lines "^\\.subckt\\s+$device\\s"]
    set rules {}
    foreach name {z1 z2 wmin} {
        if {![regexp "\\s$name=(\\S+)" $header -> value] || ![string is double -strict $value]} {
            ::dewmoc::refuse "kit model $path gives no $name for $device"
        }
        dict set rules $name [expr {$value * 1e6}]
    }

    # model card for rfmode 0
    set inside 0
    set model {}
    set include {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$device\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$include eq ""} {
            regexp -nocase {^\s*\.include\s+(\S+)} $line -> include
        }
        if {$model eq ""} {
            regexp -nocase {^\s*N\S+\s+d\s+g\s+s\s+b\s+(\S+)} $line -> model
        }
    }
    if {$model eq "" || $include eq ""} {
        ::dewmoc::refuse "kit model $path: subckt $device names no model card or parameter file"
    }

    # outer fringe rule
    set parameters [file join $models [string trim $include {"'}]]
    set card [card [read_lines $parameters] "^\\.model\\s+$model\\s"]
    if {![regexp {\scfrw\s*=\s*('[^']*'|\S+)} $card -> expression]} {
        ::dewmoc::refuse "kit model $parameters: model $model has no cfrw"
    }
    dict set rules cfrw [string trim $expression ']
    dict set rules file $parameters
    dict set kits $device $rules
    return $rules
}

# outer fringe per um of width by the kit's cfrw expression, which may depend on the finger count
proc ::dewmoc::tables::fringe {device ng} {
    set rules [kit $device]
    set expression [dict get $rules cfrw]

    # names it may use
    foreach name [regexp -all -inline {\m[A-Za-z_]\w*\M} $expression] {
        if {$name ni {pre_layout rfmode ng}} {
            ::dewmoc::refuse "kit model [dict get $rules file]: cfrw '$expression' uses $name, which the tables cannot evaluate"
        }
    }

    # value at ng fingers
    set numeric $expression
    foreach {name value} [list pre_layout 1.0 rfmode 0.0 ng [expr {double($ng)}]] {
        regsub -all "\\m$name\\M" $numeric $value numeric
    }
    if {![regexp {^[-+*/()<>=!?:.0-9eE \t]+$} $numeric] || [catch {expr $numeric} value]} {
        ::dewmoc::refuse "kit model [dict get $rules file]: cfrw '$expression' does not evaluate"
    }
    return $value
}

# drain area in um2 by the kit's rule for w um in ng fingers
proc ::dewmoc::tables::drain_area {device w ng} {
    set rules [kit $device]
    set z1 [dict get $rules z1]
    set z2 [dict get $rules z2]
    set finger [expr {max(double($w) / $ng, [dict get $rules wmin])}]

    # odd and even finger counts
    if {$ng % 2} {
        expr {$finger * ($z1 + ($ng - 1) / 2.0 * $z2)}
    } else {
        expr {$finger * $z2 / 2.0 * $ng}
    }
}

# terms that go with the width scale from the reference device, the gate-bulk overlap goes with the
# finger count and the outer fringe with the kit's cfrw expression
proc ::dewmoc::tables::device {device process temp w l ng vgs vds vsb} {
    numeric w $w
    if {$w <= 0} {
        ::dewmoc::refuse "w $w um is not positive"
    }
    if {![string is integer -strict $ng] || $ng < 1} {
        ::dewmoc::refuse "ng '$ng' is not a count of fingers"
    }

    # table point and constants
    set point [point $device $process $temp $l $vgs $vds $vsb]
    set data [table $device $process $temp]
    lassign [dict get $data reference] width fingers
    set li [length_index $data "$device $process $temp" $l]
    foreach name {cgbov_f cfr_f cfrd_f} {
        set $name [lindex [dict get $data constants $name] $li]
    }

    # scaled to w and ng
    set copies [expr {double($w) / $width * $fingers}]
    set base [fringe $device $fingers]
    set change [expr {$base == 0 ? 0.0 : [fringe $device $ng] / $base - 1}]
    set id [expr {[dict get $point id_w] * $w}]
    set cgs [expr {[dict get $point cgs_w] * $w + $copies * $cfr_f * $change}]
    set cgd [expr {[dict get $point cgd_w] * $w + $copies * $cfrd_f * $change}]
    set cgg [expr {[dict get $point cgg_w] * $w + $cgbov_f * ($ng - $copies) + $copies * ($cfr_f + $cfrd_f) * $change}]
    set area [expr {$width * [drain_area $device $w $ng] / [drain_area $device $width $fingers]}]
    dict create id $id gm [expr {[dict get $point gm_id] * $id}] gds [expr {[dict get $point gds_id] * $id}] \
        cgg $cgg cgs $cgs cgd $cgd cdg [expr {[dict get $point cdg_w] * $w}] cjd [expr {[dict get $point cjd_w] * $area}]
}
