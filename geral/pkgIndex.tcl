package ifneeded geral 0.1 [list source [file join $dir geral.tcl]]
