package ifneeded vietile 0.1 [list source [file join $dir vietile.tcl]]
