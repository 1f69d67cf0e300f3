source [file join [file dirname [info script]] common.tcl]

namespace eval ::tables_test {
    variable committed [file join $::root tables]
}

# table rows keyed by l_um vsb vds vgs, and the header below its first line
proc ::tables_test::rows {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    if {[string match *.gz $path]} {
        set text [zlib gunzip $text]
    }
    set header {}
    set rows {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string index $line 0] eq "#"} {
            lappend header $line
        } else {
            dict set rows [lrange $line 0 3] [lrange $line 4 end]
        }
    }
    list [lrange $header 1 end] $rows
}

proc ::tables_test::gz_lines {path} {
    set handle [open $path rb]
    set text [zlib gunzip [read $handle]]
    close $handle
    split [string trimright $text \n] \n
}

proc ::tables_test::write_gz {path lines} {
    set handle [open $path wb]
    puts -nonewline $handle [zlib gzip "[join $lines \n]\n"]
    close $handle
}

# message and errorcode of a refusal, or a note that the script went through
proc ::tables_test::refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted: $message"
    }
    list [dict get $options -errorcode] $message
}

proc ::tables_test::sweep {args} {
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 [file join $::root char sweep] {*}$args 2>@1
}

# deck run by ngspice in dir, returning its printed 'name = value' pairs
proc ::tables_test::ngspice {dir deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on this machine"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set handle [open [file join $dir deck.sp] w]
    puts $handle $deck
    close $handle
    set log [exec sh -c "cd '$dir' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1"]
    if {[regexp -line {^(?:Error|ERROR).*$} $log line]} {
        error "ngspice: $line"
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# op variables and ac currents of devices given as name device w l ng vgs vds vsb (magnitudes), each placed
# twice so that one copy has its ac source on the gate and the other on the drain; the drain current of the
# first copy less the gate current of the second leaves the drain-gate transcapacitance beyond cgd
proc ::tables_test::direct {dir process temp devices} {
    set deck "direct op of table devices\n.lib cornerMOShv.lib mos_$process\n.temp $temp\n"
    foreach {name device w l ng vgs vds vsb} $devices {
        set sign [expr {$device eq "sg13_hv_nmos" ? 1 : -1}]
        foreach copy {g d} {
            set gate_ac [expr {$copy eq "g" ? "ac 1" : ""}]
            set drain_ac [expr {$copy eq "d" ? "ac 1" : ""}]
            append deck "x$copy$name d$copy$name g$copy$name 0 b$copy$name $device w=${w}u l=${l}u ng=$ng\n"
            append deck "vg$copy$name g$copy$name 0 dc [expr {$sign * $vgs}] $gate_ac\n"
            append deck "vd$copy$name d$copy$name 0 dc [expr {$sign * $vds}] $drain_ac\n"
            append deck "vb$copy$name b$copy$name 0 dc [expr {-$sign * $vsb}]\n"
        }
    }
    append deck ".control\nop\n"
    foreach {name device w l ng vgs vds vsb} $devices {
        foreach quantity {ids gm gds cjd} {
            append deck "let ${name}_$quantity = @n.xg$name.n$device\[$quantity\]\nprint ${name}_$quantity\n"
        }
    }
    append deck "ac lin 1 1e6 1e6\n"
    foreach {name device w l ng vgs vds vsb} $devices {
        append deck "let ${name}_cgg = -imag(i(vgg$name)) / (2 * pi * 1e6)\nprint ${name}_cgg\n"
        append deck "let ${name}_cgd = imag(i(vgd$name)) / (2 * pi * 1e6)\nprint ${name}_cgd\n"
        append deck "let ${name}_cdg = imag(i(vdg$name)) / (2 * pi * 1e6) - ${name}_cgd\nprint ${name}_cdg\n"
    }
    append deck ".endc\n.end"
    set printed [ngspice $dir $deck]
    set result {}
    foreach {name device w l ng vgs vds vsb} $devices {
        foreach quantity {ids gm gds cjd cgg cgd cdg} key {id gm gds cjd cgg cgd cdg} {
            if {![dict exists $printed ${name}_$quantity]} {
                error "ngspice printed no ${name}_$quantity"
            }
            dict set result $name $key [dict get $printed ${name}_$quantity]
        }
    }
    return $result
}

# quantities of table devices whose relative error to the direct op exceeds its tolerance
proc ::tables_test::misses {dir process temp devices tolerances} {
    set direct [direct $dir $process $temp $devices]
    set misses {}
    foreach {name device w l ng vgs vds vsb} $devices {
        set table [::dewmoc::tables::device $device $process $temp $w $l $ng $vgs $vds $vsb]
        foreach {quantity tolerance} $tolerances {
            set value [dict get $table $quantity]
            set reference [dict get $direct $name $quantity]
            if {$value * $reference <= 0 || [relative $value $reference] > $tolerance} {
                lappend misses [format "%s %s %.5g against %.5g" $name $quantity $value $reference]
            }
        }
    }
    return $misses
}

# the committed tables are read from a scratch copy in the tests that garble files
proc ::tables_test::copy_of {name device table} {
    variable committed
    set dir [scratch $name]
    file mkdir [file join $dir $device]
    file copy [file join $committed $device $table] [file join $dir $device $table]
    return $dir
}

proc ::tables_test::use {folder} {
    set ::dewmoc::tables::folder $folder
    ::dewmoc::tables::forget
}

# an nmos table of one length, vsb and vds over vgs 0 1 2 3, with the given id_w and every other quantity 1 2 4 8
proc ::tables_test::small_table {name {currents {1e-6 2e-6 4e-6 8e-6}}} {
    set dir [scratch $name]
    file mkdir [file join $dir sg13_hv_nmos]
    set lines [list "# written by char/sweep sg13_hv_nmos tt 27 for a test" "# reference w_um 1 ng 1" \
        "# columns $::dewmoc::tables::columns"]
    foreach constant $::dewmoc::tables::per_finger {
        lappend lines "# $constant 1 0"
    }
    set others [expr {[llength $::dewmoc::tables::quantities] - 1}]
    foreach vgs {0.0 1.0 2.0 3.0} id $currents value {1.0 2.0 4.0 8.0} {
        lappend lines [concat 1.0 0.0 1.0 $vgs $id [lrepeat $others $value]]
    }
    write_gz [file join $dir sg13_hv_nmos tt_27.tsv.gz] $lines
    return $dir
}

test tables_all_committed {every table of char/all is committed and reads, with the size kept small} -body {
    set problems {}
    set size 0
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach {process temps} {tt {-40 27 125} ss {-40 27 125} ff {-40 27 125} sf 27 fs 27} {
            foreach temp $temps {
                set path [::dewmoc::tables::path $device $process $temp]
                if {[catch {::dewmoc::tables::lengths $device $process $temp} lengths]} {
                    lappend problems $lengths
                    continue
                }
                incr size [file size $path]
                set first [lindex [::tables_test::gz_lines $path] 0]
                if {![string match "# written by char/sweep $device $process $temp with ngspice-* on ihp-sg13g2;*" $first]} {
                    lappend problems "$path begins '$first'"
                }
                if {$lengths ne {0.5 1 2 2.5 4 8 10 30}} {
                    lappend problems "$path has lengths $lengths"
                }
            }
        }
    }
    if {$size > 10e6} {
        lappend problems "tables hold $size bytes"
    }
    set problems
} -setup {
    ::tables_test::use $::tables_test::committed
} -result {}

# a slice and the full deck solve the same bias points, so only the rounding to five digits (one count
# is 1e-4 of the value at most) can differ
test tables_slice_matches_committed {char/sweep rebuilds one length and vsb of nmos and pmos as committed} -body {
    set dir [scratch tables_slice]
    set misses {}
    foreach {device length vsb} {sg13_hv_nmos 2 0 sg13_hv_pmos 2.5 0} {
        set out [file join $dir ${device}.tsv]
        ::tables_test::sweep --length $length --vsb $vsb --out $out $device tt 27
        lassign [::tables_test::rows $out] header slice
        lassign [::tables_test::rows [file join $::tables_test::committed $device tt_27.tsv.gz]] full_header full
        foreach line $header {
            if {[string match "# cgbov_f *" $line] || [string match "# cfr*_f *" $line]} {
                continue
            }
            if {$line ni $full_header} {
                lappend misses "$device header '$line'"
            }
        }
        set count 0
        dict for {key values} $full {
            if {[lindex $key 0] == $length && [lindex $key 1] == $vsb} {
                incr count
            }
        }
        if {$count != [dict size $slice] || $count != 14 * 37} {
            lappend misses "$device slice has [dict size $slice] rows, the table $count"
        }
        dict for {key values} $slice {
            if {![dict exists $full $key]} {
                lappend misses "$device row $key is not in the table"
                continue
            }
            foreach value $values reference [dict get $full $key] name {id_w gm_id gds_id cgg_w cgs_w cgd_w cdg_w cjd_w} {
                if {abs($value - $reference) > 1.5e-4 * max(abs($value), abs($reference))} {
                    lappend misses "$device $key $name $value against $reference"
                }
            }
        }
    }
    lrange $misses 0 9
} -result {}

# on a grid point the table differs from the op only by rounding, and the ac gate current of the
# reference device was within 0.01 percent of the op capacitances that the table sums
test tables_on_grid_matches_op {on a grid point the table gives the op of the reference device} -body {
    ::tables_test::misses [scratch tables_on_grid] tt 27 {
        n sg13_hv_nmos 4 2 1 1.0 1.2 0
        p sg13_hv_pmos 4 2.5 1 1.0 1.2 0
    } {id 2e-4 gm 2e-4 gds 2e-4 cgg 1e-3 cgd 1e-3 cdg 1e-2 cjd 2e-4}
} -setup {
    ::tables_test::use $::tables_test::committed
} -result {}

# At these points the tables were measured within 1.5 percent in id and gm, 2.7 percent in gds,
# 0.2 percent in cgg and cgd and 2.8 percent in cdg (the pair at ss 125 C). The drain junction is 5 to 7 percent high, because it scales by drain area
# alone. Over 600 random points in saturation the 95th percentile error was 1.5 percent in gm,
# 6 percent in gds and 0.8 percent in cgg.
test tables_off_grid_matches_op {at operating points of the design the table devices give the op} -body {
    ::tables_test::misses [scratch tables_off_grid] tt 27 {
        input sg13_hv_pmos 30 2.5 8 1.0 1.1 0
        second sg13_hv_nmos 20 1 4 0.92 1.2 0
        mirror sg13_hv_nmos 4 10 1 1.32 1.32 0
        bias sg13_hv_nmos 32 2 8 0.75 1.8 0.088
    } {id 0.05 gm 0.05 gds 0.1 cgg 0.03 cgd 0.03 cdg 0.03 cjd 0.1}
} -setup {
    ::tables_test::use $::tables_test::committed
} -result {}

test tables_off_grid_hot_corner {the ss 125 table gives the op of the design's input pair and second stage} -body {
    ::tables_test::misses [scratch tables_off_grid_hot] ss 125 {
        input sg13_hv_pmos 30 2.5 8 1.0 1.1 0
        second sg13_hv_nmos 20 1 4 0.92 1.2 0
    } {id 0.05 gm 0.05 gds 0.1 cgg 0.03 cgd 0.03 cdg 0.03 cjd 0.1}
} -setup {
    ::tables_test::use $::tables_test::committed
} -result {}

test tables_vgs_for_round_trip {vgs_for returns the vgs whose point gives the current} -body {
    set misses {}
    foreach {device process temp l vgs vds vsb} {
        sg13_hv_nmos tt 27 1 0.92 1.2 0
        sg13_hv_nmos tt 27 2 0.7731 1.85 0.088
        sg13_hv_nmos tt 27 10 3.55 0.3 1.2
        sg13_hv_pmos tt 27 2.5 1.0 1.1 0
        sg13_hv_pmos tt 27 30 0.45 0.2 0
    } {
        set id_w [dict get [::dewmoc::tables::point $device $process $temp $l $vgs $vds $vsb] id_w]
        set found [::dewmoc::tables::vgs_for $device $process $temp $l $id_w $vds $vsb]
        if {abs($found - $vgs) > 1e-6} {
            lappend misses "$device l $l: vgs $vgs gave $id_w A/um, which gave back vgs $found"
        }
    }
    set misses
} -setup {
    ::tables_test::use $::tables_test::committed
} -result {}

test tables_vgs_for_limits {vgs_for takes the currents at the ends of the table and refuses just past them} -body {
    set lowest [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 0 1.2 0] id_w]
    set highest [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 3.6 1.2 0] id_w]
    list [format %.6f [::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 $lowest 1.2 0]] \
        [format %.6f [::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 $highest 1.2 0]] \
        [::tables_test::refusal {::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 [expr {$lowest * 0.999}] 1.2 0}] \
        [::tables_test::refusal {::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 [expr {$highest * 1.001}] 1.2 0}] \
        [::tables_test::refusal {::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 0 1.2 0}] \
        [::tables_test::refusal {::dewmoc::tables::vgs_for sg13_hv_nmos tt 27 1 1e-6 3.7 0}]
} -setup {
    ::tables_test::use $::tables_test::committed
} -match glob -result [list 0.000000 3.600000 \
    {{DEWMOC REFUSED} {id_w * A/um is outside the table of sg13_hv_nmos tt 27 at l 1 um vds 1.2 vsb 0 (*)}} \
    {{DEWMOC REFUSED} {id_w * A/um is outside the table of sg13_hv_nmos tt 27 at l 1 um vds 1.2 vsb 0 (*)}} \
    {{DEWMOC REFUSED} {id_w 0 A/um is not positive}} \
    {{DEWMOC REFUSED} {vds 3.7 V is outside the table of sg13_hv_nmos tt 27 (0.1 to 3.6)}}]

test tables_grid_limits {points on the edges of the grid are taken and points just past them refused} -body {
    set results {}
    foreach arguments {
        {sg13_hv_nmos tt 27 30 3.6 3.6 1.2}
        {sg13_hv_nmos tt 27 30.0 0 0.1 0}
        {sg13_hv_nmos tt 27 30 3.601 1 0}
        {sg13_hv_nmos tt 27 30 -0.001 1 0}
        {sg13_hv_nmos tt 27 2 1 0.099 0}
        {sg13_hv_nmos tt 27 2 1 3.601 0}
        {sg13_hv_nmos tt 27 2 1 1 1.201}
        {sg13_hv_nmos tt 27 2 1 1 -0.001}
        {sg13_hv_pmos tt 27 2 1 1 0.001}
        {sg13_hv_nmos tt 27 3 1 1 0}
        {sg13_hv_nmos tt 27 0.45 1 1 0}
        {sg13_hv_nmos tt 27 31 1 1 0}
        {sg13_hv_nmos tt 27 2 one 1 0}
        {sg13_hv_nmos tt 27 2 nan 1 0}
        {sg13_hv_nmos tx 27 2 1 1 0}
        {sg13_hv_nmos tt 25 2 1 1 0}
        {sg13_lv_nmos tt 27 2 1 1 0}
    } {
        set result [::tables_test::refusal {::dewmoc::tables::point {*}$arguments}]
        lappend results [expr {[string match accepted* $result] ? "accepted" : [lindex $result 1]}]
    }
    join $results \n
} -setup {
    ::tables_test::use $::tables_test::committed
} -result [join {
    accepted
    accepted
    {vgs 3.601 V is outside the table of sg13_hv_nmos tt 27 (0 to 3.6)}
    {vgs -0.001 V is outside the table of sg13_hv_nmos tt 27 (0 to 3.6)}
    {vds 0.099 V is outside the table of sg13_hv_nmos tt 27 (0.1 to 3.6)}
    {vds 3.601 V is outside the table of sg13_hv_nmos tt 27 (0.1 to 3.6)}
    {vsb 1.201 V is outside the table of sg13_hv_nmos tt 27 (0 to 1.2)}
    {vsb -0.001 V is outside the table of sg13_hv_nmos tt 27 (0 to 1.2)}
    {vsb 0.001 V is outside the table of sg13_hv_pmos tt 27 (0 only)}
    {l 3 um is not a table length of sg13_hv_nmos tt 27 (0.5 1 2 2.5 4 8 10 30)}
    {l 0.45 um is not a table length of sg13_hv_nmos tt 27 (0.5 1 2 2.5 4 8 10 30)}
    {l 31 um is not a table length of sg13_hv_nmos tt 27 (0.5 1 2 2.5 4 8 10 30)}
    {vgs 'one' is not a number}
    {vgs 'nan' is not a number}
    {process 'tx' has no tables (one of tt ss ff sf fs)}
    {temperature '25' has no tables (one of -40 27 125)}
    {device 'sg13_lv_nmos' has no tables (one of sg13_hv_nmos sg13_hv_pmos)}
} \n]

test tables_device_arguments {device refuses a width or finger count that is no geometry} -body {
    list [::tables_test::refusal {::dewmoc::tables::device sg13_hv_nmos tt 27 0 1 1 1 1 0}] \
        [::tables_test::refusal {::dewmoc::tables::device sg13_hv_nmos tt 27 4 1 0 1 1 0}] \
        [::tables_test::refusal {::dewmoc::tables::device sg13_hv_nmos tt 27 4 1 2.5 1 1 0}]
} -setup {
    ::tables_test::use $::tables_test::committed
} -result [list {{DEWMOC REFUSED} {w 0 um is not positive}} \
    {{DEWMOC REFUSED} {ng '0' is not a count of fingers}} \
    {{DEWMOC REFUSED} {ng '2.5' is not a count of fingers}}]

test tables_missing_file {a table that is not there is refused by its path} -body {
    set dir [scratch tables_missing]
    ::tables_test::use $dir
    list [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_nmos tt 27}] \
        [::tables_test::refusal {::dewmoc::tables::point sg13_hv_pmos sf -40 2 1 1 0}]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result [list [list {DEWMOC REFUSED} "no table [file join $::root build tests tool tables_missing sg13_hv_nmos tt_27.tsv.gz] (char/all writes sf and fs at 27 C only)"] \
    [list {DEWMOC REFUSED} "no table [file join $::root build tests tool tables_missing sg13_hv_pmos sf_m40.tsv.gz] (char/all writes sf and fs at 27 C only)"]]

test tables_garbled_files {a garbled table is refused with its path and line} -body {
    set dir [::tables_test::copy_of tables_garbled sg13_hv_pmos tt_27.tsv.gz]
    ::tables_test::use $dir
    set path [file join $dir sg13_hv_pmos tt_27.tsv.gz]
    set lines [::tables_test::gz_lines $path]
    set header [llength [lsearch -all -regexp $lines {^#}]]
    set row [expr {$header + 20}]
    set later [expr {$row + 14 * 37}]
    set line [lindex $lines $row-1]
    set variants [list \
        short_row [lreplace $lines $row-1 $row-1 [lrange $line 0 end-1]] \
        long_row [lreplace $lines $row-1 $row-1 "$line 1e-15"] \
        word [lreplace $lines $row-1 $row-1 [lreplace $line 5 5 abc]] \
        nan [lreplace $lines $row-1 $row-1 [lreplace $line 6 6 nan]] \
        current [lreplace $lines $row-1 $row-1 [lreplace $line 4 4 -1e-6]] \
        blank [linsert $lines $row-1 {}] \
        columns [lmap text $lines {regsub {^(# columns .*) cjd_w$} $text {\1}}] \
        no_header [lrange $lines $header end] \
        no_title [lrange $lines 1 end] \
        no_overlap [lsearch -all -inline -not $lines "# cgbov_f *"] \
        last_row_lost [lrange $lines 0 end-1] \
        swapped [lreplace $lines $later-1 $later [lindex $lines $later] [lindex $lines $later-1]]]
    set results {}
    foreach {name text} $variants {
        ::tables_test::write_gz $path $text
        ::dewmoc::tables::forget
        lappend results $name [lindex [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_pmos tt 27}] 1]
    }
    set handle [open $path wb]
    puts -nonewline $handle [string range [zlib gzip "[join $lines \n]\n"] 0 end-100]
    close $handle
    ::dewmoc::tables::forget
    lappend results truncated [lindex [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_pmos tt 27}] 1]
    set expected [list \
        short_row "table $path line $row: 11 fields, not 12" \
        long_row "table $path line $row: 13 fields, not 12" \
        word "table $path line $row: gm_id 'abc' is not a number" \
        nan "table $path line $row: gds_id 'nan' is not a number" \
        current "table $path line $row: id_w -1e-6 is not positive" \
        blank "table $path line $row: 0 fields, not 12" \
        columns "table $path line 3: columns are 'l_um vsb vds vgs id_w gm_id gds_id cgg_w cgs_w cgd_w cdg_w', not 'l_um vsb vds vgs id_w gm_id gds_id cgg_w cgs_w cgd_w cdg_w cjd_w'" \
        no_header "table $path line 1: no header" \
        no_title "table $path line 1: does not begin with '# written by char/sweep'" \
        no_overlap "table $path: header has no '# cgbov_f' line" \
        last_row_lost "table $path: 4143 rows, but the grid of 8 l_um, 1 vsb, 14 vds and 37 vgs needs 4144" \
        swapped "table $path line $later: row at l_um 1 vsb 0 vds 0.1 vgs 2 where the grid has l_um 1 vsb 0 vds 0.1 vgs 1.9" \
        truncated "table $path is not a complete gzip file: *"]
    set misses {}
    foreach {name result} $results {
        if {![string match [dict get $expected $name] $result]} {
            lappend misses "$name: $result"
        }
    }
    set misses
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {}

test tables_read_once {a table is read once, so a later change of the file shows only after forget} -body {
    set dir [::tables_test::copy_of tables_cache sg13_hv_pmos tt_27.tsv.gz]
    ::tables_test::use $dir
    set before [::dewmoc::tables::lengths sg13_hv_pmos tt 27]
    set handle [open [file join $dir sg13_hv_pmos tt_27.tsv.gz] wb]
    puts -nonewline $handle garbage
    close $handle
    set cached [::dewmoc::tables::lengths sg13_hv_pmos tt 27]
    ::dewmoc::tables::forget
    list [expr {$before eq $cached}] [lindex [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_pmos tt 27}] 0]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {1 {DEWMOC REFUSED}}

test tables_kit_missing {device refuses when the kit's model file cannot be read} -body {
    set dir [scratch tables_kit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $dir
    ::dewmoc::tables::forget
    set result [::tables_test::refusal {::dewmoc::tables::device sg13_hv_nmos tt 27 4 1 1 1 1 0}]
    set ::env(PDK_ROOT) $saved
    list [lindex $result 0] [string match "kit model [file join $dir ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mod.lib] cannot be read: *" [lindex $result 1]]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {{DEWMOC REFUSED} 1}

test tables_sweep_bad_input {char/sweep refuses a bad argument with a message and writes nothing} -body {
    set dir [scratch tables_sweep_bad]
    set out [file join $dir slice.tsv]
    set committed [file join $::tables_test::committed sg13_hv_nmos tt_27.tsv.gz]
    set before [file mtime $committed]
    set results {}
    foreach arguments [list \
        [list --out $out sg13_lv_nmos tt 27] \
        [list --out $out sg13_hv_nmos tx 27] \
        [list --out $out sg13_hv_nmos tt 25] \
        [list --length 3 --out $out sg13_hv_nmos tt 27] \
        [list --vsb 1.3 --out $out sg13_hv_nmos tt 27] \
        [list --vsb 0.1 --out $out sg13_hv_pmos tt 27] \
        [list --length 2 sg13_hv_nmos tt 27] \
        [list sg13_hv_nmos tt] \
        [list --depth 2 --out $out sg13_hv_nmos tt 27]] {
        set status [catch {::tables_test::sweep {*}$arguments} message]
        lappend results [list $status [lindex [split $message \n] 0]]
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $dir
    set status [catch {::tables_test::sweep --length 2 --vsb 0 --out $out sg13_hv_nmos tt 27} message]
    set ::env(PDK_ROOT) $saved
    lappend results [list $status [lindex [split $message \n] 0]]
    lappend results [file exists $out] [expr {[file mtime $committed] == $before}]
    join $results \n
} -result [join [list \
    {1 {char/sweep: unknown device sg13_lv_nmos (sg13_hv_nmos or sg13_hv_pmos)}} \
    {1 {char/sweep: unknown process tx (tt ss ff sf fs)}} \
    {1 {char/sweep: unknown temperature 25 (-40 27 125)}} \
    {1 {char/sweep: length 3 is not a table length (0.5 1 2 2.5 4 8 10 30)}} \
    {1 {char/sweep: vsb 1.3 is not a table vsb of sg13_hv_nmos (0 0.1 0.2 0.4 0.7 1.2)}} \
    {1 {char/sweep: vsb 0.1 is not a table vsb of sg13_hv_pmos (0)}} \
    {1 {char/sweep: a slice needs --out, so that it never replaces a whole table}} \
    {1 {usage: char/sweep [--length L_UM] [--vsb VSB] [--out FILE] DEVICE PROCESS TEMP}} \
    {1 {usage: char/sweep [--length L_UM] [--vsb VSB] [--out FILE] DEVICE PROCESS TEMP}} \
    [list 1 "char/sweep: no [file join $::root build tests tool tables_sweep_bad ihp-sg13g2 libs.tech ngspice .spiceinit]"] \
    0 1] \n]

test tables_zero_current {a row with id_w 0 is refused, and one with 1e-30 taken} -body {
    set dir [::tables_test::small_table tables_zero_current {1e-6 2e-6 0 8e-6}]
    ::tables_test::use $dir
    set zero [lindex [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_nmos tt 27}] 1]
    set dir [::tables_test::small_table tables_tiny_current {1e-6 2e-6 1e-30 8e-6}]
    ::tables_test::use $dir
    list $zero [::dewmoc::tables::lengths sg13_hv_nmos tt 27]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result [list "table [file join $::root build tests tool tables_zero_current sg13_hv_nmos tt_27.tsv.gz] line 9: id_w 0 is not positive" 1.0]

# pchip on rows 1 2 4 8 a volt apart: the Fritsch-Butland slope is 4/3 at vgs 1 and 8/3 at vgs 2, and the
# secant at the ends, so the middle of the steps reads 35/24, 17/6 and 35/6
test tables_point_by_hand {a quantity between the rows of a small table against the hand-worked cubic} -body {
    ::tables_test::use [::tables_test::small_table tables_by_hand]
    lmap vgs {0.5 1.5 2.5 2} expected [list [expr {35 / 24.0}] [expr {17 / 6.0}] [expr {35 / 6.0}] 4.0] {
        expr {[relative [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 $vgs 1 0] cgg_w] $expected] < 1e-12}
    }
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {1 1 1 1}

test tables_point_integers {a small table written without decimal points reads as the one written with them} -body {
    set dir [::tables_test::small_table tables_integers]
    set path [file join $dir sg13_hv_nmos tt_27.tsv.gz]
    ::tables_test::write_gz $path [lmap line [::tables_test::gz_lines $path] {
        expr {[string index $line 0] eq "#" ? $line : [regsub -all {\.0\M} $line {}]}
    }]
    ::tables_test::use $dir
    list [lindex [::tables_test::gz_lines $path] end] \
        [lmap vgs {0.5 1.5 2.5 2} expected [list [expr {35 / 24.0}] [expr {17 / 6.0}] [expr {35 / 6.0}] 4.0] {
            expr {[relative [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 $vgs 1 0] cgg_w] $expected] < 1e-12}
        }] [expr {[relative [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 1 1 0] id_w] 2e-6] < 1e-12}]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {{1 0 1 3 8e-6 8 8 8 8 8 8 8} {1 1 1 1} 1}

test tables_point_slack {vgs within 1e-9 V past either end reads the end row, and 2e-9 V past is refused} -body {
    ::tables_test::use [::tables_test::small_table tables_slack]
    list [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 3.0000000005 1 0] cgg_w] \
        [dict get [::dewmoc::tables::point sg13_hv_nmos tt 27 1 -0.0000000005 1 0] cgg_w] \
        [lindex [::tables_test::refusal {::dewmoc::tables::point sg13_hv_nmos tt 27 1 3.000000002 1 0}] 1]
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {8.0 1.0 {vgs 3.000000002 V is outside the table of sg13_hv_nmos tt 27 (0.0 to 3.0)}}

# end slopes 2 (1.8, 2.4) have alpha and beta on the circle of radius 3
test tables_slope_limit_just_past {end slopes 0.1 percent past the circle of radius 3 are scaled back onto it} -body {
    lmap slope [::dewmoc::tables::limit [expr {2 * 1.8 * 1.001}] [expr {2 * 2.4 * 1.001}] 2.0] expected {3.6 4.8} {
        expr {[relative $slope $expected] < 1e-12}
    }
} -result {1 1}

test tables_slope_limit_just_inside {end slopes 0.1 percent inside the circle of radius 3 are kept} -body {
    set m0 [expr {2 * 1.8 * 0.999}]
    set m1 [expr {2 * 2.4 * 0.999}]
    lmap slope [::dewmoc::tables::limit $m0 $m1 2.0] expected [list $m0 $m1] {
        expr {[relative $slope $expected] < 1e-12}
    }
} -result {1 1}

test tables_drain_area_kit {drain_area gives the ad of the kit's subckt for odd and even finger counts and fingers under wmin} -body {
    set devices {
        n1 sg13_hv_nmos 4 1 n3 sg13_hv_nmos 12 3 n5 sg13_hv_nmos 20 5 n2 sg13_hv_nmos 8 2 n4 sg13_hv_nmos 16 4
        narrow sg13_hv_nmos 0.2 2 p3 sg13_hv_pmos 12 3 p4 sg13_hv_pmos 16 4
    }
    set deck "drain areas of the kit's subckts\n.lib cornerMOShv.lib mos_tt\nvg g 0 1\n"
    foreach {name device w ng} $devices {
        append deck "x$name d$name g 0 0 $device w=${w}u l=1u ng=$ng\nv$name d$name 0 1\n"
    }
    append deck ".control\nop\n"
    foreach {name device w ng} $devices {
        append deck "let ${name}_ad = @n.x$name.n$device\[ad\]\nprint ${name}_ad\n"
    }
    append deck ".endc\n.end"
    set printed [::tables_test::ngspice [scratch tables_drain_area] $deck]
    set misses {}
    foreach {name device w ng} $devices {
        set area [expr {[::dewmoc::tables::drain_area $device $w $ng] * 1e-12}]
        set kit [dict get $printed ${name}_ad]
        if {[relative $area $kit] > 1e-6} {
            lappend misses "$name $area against $kit"
        }
    }
    set misses
} -result {}

test tables_unreadable_file {a table path that is a folder is refused as unreadable} -body {
    set dir [scratch tables_unreadable]
    file mkdir [file join $dir sg13_hv_nmos tt_27.tsv.gz]
    ::tables_test::use $dir
    ::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_nmos tt 27}
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -match glob -result [list {DEWMOC REFUSED} "table [file join $::root build tests tool tables_unreadable sg13_hv_nmos tt_27.tsv.gz] cannot be read: *"]

# the small table has its title on line 1, reference 2, columns 3, cgbov_f cfr_f cfrd_f 4 to 6 and rows 7 to 10;
# the cases with two faults hold the order in which the checks run
test tables_header_faults {a small table with a faulty header, row or grid is refused with its path and line} -body {
    set dir [::tables_test::small_table tables_header_faults]
    ::tables_test::use $dir
    set path [file join $dir sg13_hv_nmos tt_27.tsv.gz]
    set lines [::tables_test::gz_lines $path]
    set crlf "[lindex $lines 7]\r"
    set variants [list \
        reference_width [lreplace $lines 1 1 "# reference w_um 0 ng 1"] \
        reference_fingers [lreplace $lines 1 1 "# reference w_um 1 ng 1.5"] \
        reference_short [lreplace $lines 1 1 "# reference w_um 1"] \
        reference_name [lreplace $lines 1 1 "# reference l_um 1 ng 1"] \
        no_reference [lreplace $lines 1 1] \
        no_columns [lreplace $lines 2 2] \
        no_columns_or_reference [lreplace $lines 1 2] \
        reference_and_columns [lreplace $lines 1 2 "# reference w_um 0 ng 1"] \
        odd_pairs [lreplace $lines 4 4 "# cfr_f 1"] \
        no_pairs [lreplace $lines 4 4 "# cfr_f"] \
        pair_word [lreplace $lines 4 4 "# cfr_f 1 abc"] \
        constant_length [lreplace $lines 4 4 "# cfr_f 2 0"] \
        header_only [lrange $lines 0 5] \
        crlf_row [lreplace $lines 7 7 $crlf] \
        vgs_repeated [lreplace $lines 9 9 [lreplace [lindex $lines 9] 3 3 2.0]] \
        vgs_falling [lreplace $lines 8 9 [lindex $lines 9] [lindex $lines 8]] \
        no_overlap_and_word [lreplace [lreplace $lines 8 8 [lreplace [lindex $lines 8] 5 5 abc]] 3 3]]
    set results {}
    foreach {name text} $variants {
        ::tables_test::write_gz $path $text
        ::dewmoc::tables::forget
        lappend results $name [::tables_test::refusal {::dewmoc::tables::lengths sg13_hv_nmos tt 27}]
    }
    set refused [list DEWMOC REFUSED]
    set expected [list \
        reference_width [list $refused "table $path line 2: '# reference w_um 0 ng 1' is not '# reference w_um W ng NG'"] \
        reference_fingers [list $refused "table $path line 2: '# reference w_um 1 ng 1.5' is not '# reference w_um W ng NG'"] \
        reference_short [list $refused "table $path line 2: '# reference w_um 1' is not '# reference w_um W ng NG'"] \
        reference_name [list $refused "table $path line 2: '# reference l_um 1 ng 1' is not '# reference w_um W ng NG'"] \
        no_reference [list $refused "table $path: header has no '# reference' line"] \
        no_columns [list $refused "table $path: header has no '# columns' line"] \
        no_columns_or_reference [list $refused "table $path: header has no '# columns' line"] \
        reference_and_columns [list $refused "table $path line 2: '# reference w_um 0 ng 1' is not '# reference w_um W ng NG'"] \
        odd_pairs [list $refused "table $path line 5: cfr_f does not hold pairs of l_um and value"] \
        no_pairs [list $refused "table $path line 5: cfr_f does not hold pairs of l_um and value"] \
        pair_word [list $refused "table $path line 5: cfr_f holds 'abc', not a number"] \
        constant_length [list $refused "table $path: cfr_f has no value for l_um 1.0"] \
        header_only [list $refused "table $path: no rows after the header"] \
        crlf_row [list $refused "table $path line 8: '$crlf' is not a row"] \
        vgs_repeated [list $refused "table $path: vgs values 0.0 1.0 2.0 2.0 do not rise"] \
        vgs_falling [list $refused "table $path: vgs values 0.0 1.0 3.0 2.0 do not rise"] \
        no_overlap_and_word [list $refused "table $path: header has no '# cgbov_f' line"]]
    set misses {}
    foreach {name result} $results {
        if {$result ne [dict get $expected $name]} {
            lappend misses "$name: $result"
        }
    }
    set misses
} -cleanup {
    ::tables_test::use $::tables_test::committed
} -result {}

::tables_test::use $::tables_test::committed
cleanupTests
