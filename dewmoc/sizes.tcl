namespace eval ::dewmoc::sizes {
    # device kinds
    variable mos {sg13_hv_nmos sg13_hv_pmos}
    variable passives {cap_cmim rppd}
}

# keep a refuse of its own and use nothing else of the package, because the layout script sources this file
# alone in Magic's Tcl
proc ::dewmoc::sizes::refuse {message} {
    return -code error -errorcode {DEWMOC REFUSED} $message
}

# device lines in file order, as name -> {kind w l ?ng?} in um as written
proc ::dewmoc::sizes::read {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        refuse "sizes file $path cannot be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    parse $text $path
}

proc ::dewmoc::sizes::parse {text path} {
    variable mos
    variable passives
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        # device lines only
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {[lindex $words 0] ne "device"} {
            continue
        }

        set where "sizes file $path line $number"
        set fields [lrange $words 1 end]
        lassign $fields name kind width length fingers

        # field count by kind
        if {$kind in $mos} {
            set expected 5
            set names "name, kind, width, length and fingers"
        } elseif {$kind in $passives} {
            set expected 4
            set names "name, kind, width and length"
        } elseif {[llength $fields] < 2} {
            refuse "$where: a device line takes name, kind, width, length and, for a mos, fingers, not [llength $fields] field(s)"
        } else {
            refuse "$where: $name is a '$kind', which is none of [join [concat $mos $passives] {, }]"
        }
        if {[llength $fields] != $expected} {
            refuse "$where: $name is a $kind, which takes $expected fields ($names), not [llength $fields]"
        }

        # sizes and fingers
        foreach {what value} [list width $width length $length] {
            if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                refuse "$where: the $what of $name is '$value', not a positive number"
            }
        }
        if {$kind in $mos && ![regexp {^[1-9][0-9]*$} $fingers]} {
            refuse "$where: $name has '$fingers' fingers, not a whole number of one or more"
        }

        # each name once
        if {[dict exists $devices $name]} {
            refuse "$where: $name is given twice"
        }
        dict set devices $name [lrange $fields 1 end]
    }

    if {[dict size $devices] == 0} {
        refuse "sizes file $path has no device lines"
    }
    return $devices
}
