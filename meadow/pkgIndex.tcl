package ifneeded meadow 0.1 [list source [file join $dir meadow.tcl]]
