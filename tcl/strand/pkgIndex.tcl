package ifneeded strand 0.1 [list source [file join $dir strand.tcl]]
