package ifneeded gazalf_meas 0.1 [list source -encoding utf-8 [file join $dir gazalf_meas.tcl]]
