# OP-AMP SCHEMATIC
test schematic-opamp-current {the committed opamp.sch is what its generator writes} -body {
    set fresh [file join $root build test opamp.sch]
    exec tclsh [file join $root xschem opamp.tcl] $fresh
    set channel [open $fresh]
    set written [read $channel]
    close $channel
    set channel [open [file join $root xschem opamp.sch]]
    set committed [read $channel]
    close $channel
    expr {$written eq $committed}
} -result 1
