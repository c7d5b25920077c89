package ifneeded strandbench 0.1 [list source [file join $dir strandbench.tcl]]
