source [file join [file dirname [info script]] common.tcl]

set limits [file join $::root signoff miller_opamp.limits.toml]

test spec_locked_corners {the locked limits give the nine corners with vcm and cload} -body {
    set spec [::dewmoc::spec::load $limits]
    list [llength [::dewmoc::spec::corners $spec]] \
        [dict get [::dewmoc::spec::corner $spec ss_3v6_125_rcfast] res] \
        [dict get [::dewmoc::spec::corner $spec tt] params cload]
} -result {9 bcs 1e-11}

test spec_binding_row {loop.pm_deg is the binding phase_margin row, at least 55} -body {
    set row [::dewmoc::spec::row [::dewmoc::spec::load $limits] loop.pm_deg]
    list [dict get $row name] [dict get $row min]
} -result {phase_margin 55}

test spec_sampled_row_left_out {offset.vos_mv has a sampled and a stretch row, and no binding corner row} -body {
    refusal {::dewmoc::spec::row [::dewmoc::spec::load $limits] offset.vos_mv}
} -result {the specification has no binding row for offset.vos_mv}

proc spec_variant {name text} {
    set path [file join [scratch spec_$name] limits.toml]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

set corner_text {[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
cap = "typ"
params = {vcm = 1.2, cload = 10e-12}
}
set row_text {[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
}

test spec_missing_file {a missing specification is refused} -body {
    refusal {::dewmoc::spec::load [file join $::root build no_such_limits.toml]}
} -match glob -result {specification */no_such_limits.toml cannot be read}

test spec_garbled_toml {a file that is not TOML is refused with the parser's reason} -body {
    refusal {::dewmoc::spec::load [spec_variant garbled "kind = \"analog\"\n\[\[corner\]\nname = "]}
} -match glob -result {specification * is not valid TOML: *}

test spec_corner_without_vdd {a corner without vdd is refused} -body {
    refusal {::dewmoc::spec::load [spec_variant no_vdd "[string map {"vdd = 3.3\n" {}} $corner_text]\n$row_text"]}
} -match glob -result {*corner tt has no vdd}

test spec_corner_unknown_process {a process that is not a kit corner is refused} -body {
    refusal {::dewmoc::spec::load [spec_variant process "[string map {{process = "tt"} {process = "nokit"}} $corner_text]\n$row_text"]}
} -match glob -result {*corner tt has process 'nokit', not one of tt ss ff sf fs}

test spec_corner_without_vcm {a corner without params.vcm is refused} -body {
    refusal {::dewmoc::spec::load [spec_variant vcm "[string map {{vcm = 1.2, } {}} $corner_text]\n$row_text"]}
} -match glob -result {*corner tt has no numeric params.vcm}

test spec_row_garbled_limit {a limit given as text is refused} -body {
    refusal {::dewmoc::spec::load [spec_variant limit "$corner_text\n[string map {{min = 55} {min = "55 deg"}} $row_text]"]}
} -match glob -result {*row phase_margin has min = '55 deg', not a number}

test spec_no_rows {a specification without rows is refused} -body {
    refusal {::dewmoc::spec::load [spec_variant rows $corner_text]}
} -match glob -result {*has no \[\[spec\]\] row}

cleanupTests
