# Devices read back from Magic's extraction of a drawn cell, so the tests judge the layout
# itself and not the dict its generator returned.

proc extracted_devices {cell} {
    load $cell -silent
    extract do local
    extract all
    set channel [open $cell.ext]
    set text [read $channel]
    close $channel
    return [ext_devices $cell $text]
}

proc ext_devices {cell text} {
    set scale {}
    set devices {}
    foreach line [split $text "\n"] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} continue
        if {![string match "device *" $line]} continue
        if {$scale eq ""} {
            error "extracted_devices: $cell.ext has no scale line before its devices"
        }
        set tokens $line
        lassign [lrange $tokens 3 6] x0 y0
        set index 7
        set size {}
        while {[regexp {^(\w+)=(\S+)$} [lindex $tokens $index] -> key value]} {
            dict set size $key $value
            incr index
        }
        foreach key {l w} {
            if {![dict exists $size $key]} {
                error "extracted_devices: a device line has no $key: $line"
            }
        }
        set terminals [lrange $tokens [expr {$index + 1}] end]
        if {[llength $terminals] != 9} {
            error "extracted_devices: a device line does not have gate, source and drain: $line"
        }
        set unit [expr {$scale / 100.0}]
        lappend devices [dict create model [lindex $tokens 2] \
            x [expr {$x0 * $unit}] y [expr {$y0 * $unit}] \
            l [expr {[dict get $size l] * $unit}] w [expr {[dict get $size w] * $unit}] \
            gate [lindex $terminals 0] \
            ends [lsort [list [lindex $terminals 3] [lindex $terminals 6]]]]
    }
    if {$devices eq ""} {
        error "extracted_devices: $cell.ext holds no device"
    }
    return $devices
}

# Devices are told apart by their terminals. A dummy has one net on both ends.
proc device_groups {devices} {
    set groups {}
    foreach device $devices {
        set ends [dict get $device ends]
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            set key dummy
        } else {
            set key [list [dict get $device gate] {*}$ends]
        }
        dict lappend groups $key $device
    }
    return $groups
}

proc gate_centroid {devices} {
    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach device $devices {
        set a [expr {[dict get $device w] * [dict get $device l]}]
        set area [expr {$area + $a}]
        set sum_x [expr {$sum_x + $a * ([dict get $device x] + [dict get $device l] / 2.0)}]
        set sum_y [expr {$sum_y + $a * ([dict get $device y] + [dict get $device w] / 2.0)}]
    }
    return [list [expr {$sum_x / $area}] [expr {$sum_y / $area}]]
}

# The widest spread of the matched devices' centroids, in x and y.
proc centroid_spread {groups} {
    set xs {}
    set ys {}
    dict for {key devices} $groups {
        if {$key eq "dummy"} continue
        lassign [gate_centroid $devices] x y
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] < 2} {
        error "centroid_spread: fewer than two matched devices"
    }
    set spread_x [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set spread_y [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    return [list $spread_x $spread_y]
}

proc centroids_agree {groups} {
    lassign [centroid_spread $groups] x y
    return [expr {$x <= 0.005 + 1e-9 && $y <= 0.005 + 1e-9}]
}

proc ordered_by_x {devices} {
    set keyed [lmap device $devices {list [dict get $device x] $device}]
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

proc drawn {cell} {
    return [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return $message
}
