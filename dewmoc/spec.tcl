package require json

namespace eval ::dewmoc::spec {
    # corner fields and values
    variable corner_keys {name process vdd temp res cap}
    variable processes {tt ss ff sf fs}
    variable passive_corners {typ bcs wcs}
}

# checked limits as a dict
proc ::dewmoc::spec::load {path} {
    if {![file readable $path]} {
        ::dewmoc::refuse "specification $path cannot be read"
    }

    # convert through python's tomllib, because Tcl has no TOML reader of its own
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle)))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set reason [lindex [split [string trim $text] \n] end]
        ::dewmoc::refuse "specification $path is not valid TOML: $reason"
    }

    if {[catch {::json::json2dict $text} data]} {
        ::dewmoc::refuse "specification $path gave no readable JSON: $data"
    }

    check $path $data
    return $data
}

proc ::dewmoc::spec::check {path data} {
    variable corner_keys
    variable processes
    variable passive_corners

    # corner and spec tables
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        ::dewmoc::refuse "specification $path has no \[\[corner\]\]"
    }
    if {![dict exists $data spec] || [llength [dict get $data spec]] == 0} {
        ::dewmoc::refuse "specification $path has no \[\[spec\]\] row"
    }

    # corner fields
    foreach corner [dict get $data corner] {
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                set name [expr {[dict exists $corner name] ? [dict get $corner name] : "?"}]
                ::dewmoc::refuse "specification $path: corner $name has no $key"
            }
        }
        set name [dict get $corner name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                ::dewmoc::refuse "specification $path: corner $name has $key = '[dict get $corner $key]', not a number"
            }
        }
        if {[dict get $corner process] ni $processes} {
            ::dewmoc::refuse "specification $path: corner $name has process '[dict get $corner process]', not one of $processes"
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni $passive_corners} {
                ::dewmoc::refuse "specification $path: corner $name has $key '[dict get $corner $key]', not one of $passive_corners"
            }
        }
        foreach key {vcm cload} {
            if {![dict exists $corner params $key] || ![string is double -strict [dict get $corner params $key]]} {
                ::dewmoc::refuse "specification $path: corner $name has no numeric params.$key"
            }
        }
    }

    # spec rows
    foreach row [dict get $data spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            ::dewmoc::refuse "specification $path: a \[\[spec\]\] row lacks its name or figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                ::dewmoc::refuse "specification $path: row [dict get $row name] has $key = '[dict get $row $key]', not a number"
            }
        }
    }
}

proc ::dewmoc::spec::corners {data} {
    dict get $data corner
}

proc ::dewmoc::spec::corner {data name} {
    foreach corner [dict get $data corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    ::dewmoc::refuse "no corner $name in the specification"
}

# binding row of a figure
proc ::dewmoc::spec::row {data figure} {
    foreach row [dict get $data spec] {
        if {[dict get $row figure] eq $figure && ![dict exists $row samples] && ![dict exists $row stretch]} {
            return $row
        }
    }
    ::dewmoc::refuse "the specification has no binding row for $figure"
}

proc ::dewmoc::spec::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}
