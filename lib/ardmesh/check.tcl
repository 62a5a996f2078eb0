# Values are compared in integer nanometres so that 0.13 and 0.125 do not meet in floating point.
proc ardmesh::nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc ardmesh::number {parameter value} {
    if {![string is double -strict $value]} {
        error "ardmesh: $parameter = '$value' is not a number"
    }
}

proc ardmesh::on_grid {parameter value} {
    number $parameter $value
    set grid [nm [rule grid]]
    set scaled [expr {$value * 1000.0}]
    if {abs($scaled - round($scaled)) > 1e-6 || [nm $value] % $grid != 0} {
        error "ardmesh: $parameter = $value um is off the [rule grid] um grid (grid)"
    }
}

proc ardmesh::at_least {parameter value minimum rulename} {
    on_grid $parameter $value
    if {[nm $value] < [nm $minimum]} {
        error "ardmesh: $parameter = $value um is under the minimum [format %g $minimum] um ($rulename)"
    }
}

proc ardmesh::device_kind {type} {
    variable devices
    if {![dict exists $devices $type]} {
        error "ardmesh: device type '$type' is unknown, expected one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $type]
}

proc ardmesh::tap_kind {type} {
    variable taps
    if {![dict exists $taps $type]} {
        error "ardmesh: tap type '$type' is unknown, expected one of [join [dict keys $taps] {, }]"
    }
    return [dict get $taps $type]
}

proc ardmesh::options {proc_name given defaults} {
    if {[llength $given] % 2 != 0} {
        error "ardmesh: $proc_name takes -option value pairs"
    }
    set result $defaults
    foreach {key value} $given {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name]} {
            error "ardmesh: $proc_name has no option $key"
        }
        dict set result $name $value
    }
    dict for {name value} $result {
        if {$value eq "!"} {
            error "ardmesh: $proc_name needs -$name"
        }
    }
    return $result
}
