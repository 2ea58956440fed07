package ifneeded cinaudit 0.1 [list source [file join $dir cinaudit.tcl]]
