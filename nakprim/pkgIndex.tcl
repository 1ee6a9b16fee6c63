package ifneeded nakprim 0.1 [list source [file join $dir nakprim.tcl]]
