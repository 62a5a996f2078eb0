package ifneeded ardmesh 0.1 [list source [file join $dir ardmesh.tcl]]
