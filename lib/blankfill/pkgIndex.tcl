package ifneeded blankfill 0.1 [list source [file join $dir blankfill.tcl]]
