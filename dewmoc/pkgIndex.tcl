package ifneeded dewmoc 0.1 [list source [file join $dir dewmoc.tcl]]
