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

test schematic-op-bench-devices {every device that the op bench probes is in the op-amp's device list} -body {
    source [file join $root xschem opamp_devices.tcl]
    set names [lmap device $devices {lindex $device 0}]
    set channel [open [file join $root benches op.sp]]
    set deck [read $channel]
    close $channel
    set probed [regexp -all -inline {@n\.xdut\.xm(\w+)\.n} $deck]
    set missing {}
    foreach {match name} $probed {
        if {[string toupper $name] ni $names} {
            lappend missing $name
        }
    }
    list [expr {[llength $probed] / 2}] $missing
} -result {9 {}}

test schematic-cap-binary-current {the committed cap_binary.sch is what its generator writes} -body {
    set fresh [file join $root build test cap_binary.sch]
    exec tclsh [file join $root xschem cap_binary.tcl] $fresh
    set channel [open $fresh]
    set written [read $channel]
    close $channel
    set channel [open [file join $root xschem cap_binary.sch]]
    set committed [read $channel]
    close $channel
    expr {$written eq $committed}
} -result 1

test schematic-opamp-bodies {every PMOS body is on VDD and every NMOS body on VSS, so no device needs a well of its own} -body {
    source [file join $root xschem opamp_devices.tcl]
    lmap device $devices {
        lassign $device name kind nets
        expr {[lindex $nets 3] eq ($kind eq "pmos" ? "VDD" : "VSS") ? [continue] : $name}
    }
} -result {}

test schematic-opamp-cc-units {Cc in the schematic is the units that cc_cap draws, from nz to OUT} -body {
    source [file join $root xschem opamp_devices.tcl]
    set channel [open [file join $root cells cc_cap.tcl]]
    set script [read $channel]
    close $channel
    regexp {cmim_array cc_cap_array -unit (\S+) -pattern \{([A ]+)\}} $script -> unit pattern
    set drawn [lrepeat [string length [string map {" " ""} $pattern]] [list cmim {nz OUT} ${unit}e-6 ${unit}e-6]]
    set listed [lmap passive $passives {
        lassign $passive name kind nets parameters
        expr {[string match CC* $name] ? [list $kind $nets [dict get $parameters w] [dict get $parameters l]] : [continue]}
    }]
    list [llength $drawn] [expr {$listed eq $drawn}]
} -result {4 1}
