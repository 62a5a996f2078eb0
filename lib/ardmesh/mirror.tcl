# MIRROR ARRANGEMENT
# Fingers come in units of two that share a drain. When at most one device has an odd number
# of units the row is mirror-symmetric. With two odd devices, as in 2 : 4 : 14 fingers, no
# row of units alone puts every centroid on one point, so the search adds the fewest single
# dummy fingers between units that does, preferring the most symmetric row.

namespace eval ardmesh {
    variable search_units 12
    variable search_dummies 4
}

proc ardmesh::mirror_letters {count} {
    set letters {}
    foreach letter [split ABCEFGHIJKLMNOPQRSTUVWXYZ ""] {
        if {[llength $letters] == $count} break
        lappend letters $letter
    }
    if {[llength $letters] < $count} {
        error "ardmesh: devices: $count devices are more than one row can name"
    }
    return $letters
}

proc ardmesh::symmetric_units {letters units} {
    set order [lsort -integer -index 1 [lmap letter $letters count $units {list $letter $count}]]
    set left {}
    set centre {}
    set remaining {}
    foreach item $order {
        lassign $item letter count
        lappend remaining $letter [expr {$count / 2}]
        if {$count % 2} {
            lappend centre $letter
        }
    }
    set outward {}
    while {1} {
        set placed 0
        foreach {letter count} $remaining {
            if {[dict get $remaining $letter] > 0} {
                lappend outward $letter
                dict incr remaining $letter -1
                set placed 1
            }
        }
        if {!$placed} break
    }
    set half [lreverse $outward]
    return [concat $half $centre [lreverse $half]]
}

proc ardmesh::units_to_fingers {sequence} {
    set fingers {}
    foreach item $sequence {
        if {$item eq "d"} {
            lappend fingers D
        } else {
            lappend fingers $item $item
        }
    }
    return $fingers
}

proc ardmesh::symmetry_score {fingers} {
    set score 0
    foreach a $fingers b [lreverse $fingers] {
        if {$a eq $b} {
            incr score
        }
    }
    return $score
}

proc ardmesh::search_units {letters units dummies} {
    variable found
    set found {}
    set remaining [dict create]
    set sums [dict create]
    foreach letter $letters count $units {
        dict set remaining $letter $count
        dict set sums $letter 0
    }
    search_step $letters $units $remaining $sums 0 {} $dummies
    return $found
}

# Sums hold twice each unit's centre in finger indices, so all arithmetic stays integral.
proc ardmesh::search_step {letters units remaining sums position sequence dummies} {
    variable found
    set done [expr {$dummies == 0}]
    foreach letter $letters {
        if {[dict get $remaining $letter] > 0} {
            set done 0
            break
        }
    }
    if {$done} {
        set first [lindex $letters 0]
        set first_units [lindex $units 0]
        foreach letter $letters count $units {
            if {[dict get $sums $letter] * $first_units != [dict get $sums $first] * $count} {
                return
            }
        }
        lappend found $sequence
        return
    }
    foreach letter $letters {
        if {[dict get $remaining $letter] == 0} continue
        set next_remaining $remaining
        dict incr next_remaining $letter -1
        set next_sums $sums
        dict incr next_sums $letter [expr {2 * $position + 1}]
        search_step $letters $units $next_remaining $next_sums [expr {$position + 2}] [concat $sequence $letter] $dummies
    }
    if {$dummies > 0 && $sequence ne ""} {
        search_step $letters $units $remaining $sums [expr {$position + 1}] [concat $sequence d] [expr {$dummies - 1}]
    }
}

proc ardmesh::mirror_arrangement {letters units} {
    variable search_units
    variable search_dummies
    set odd 0
    foreach count $units {
        incr odd [expr {$count % 2}]
    }
    if {$odd <= 1} {
        return [symmetric_units $letters $units]
    }
    set total [tcl::mathop::+ {*}$units]
    if {$total > $search_units} {
        error "ardmesh: devices: $odd devices have an odd number of finger pairs, and a row of $total pairs is past the $search_units pairs the centroid search takes"
    }
    for {set dummies 0} {$dummies <= $search_dummies} {incr dummies} {
        set best {}
        set best_score -1
        foreach sequence [search_units $letters $units $dummies] {
            if {[lindex $sequence end] eq "d"} continue
            set score [symmetry_score [units_to_fingers $sequence]]
            if {$score > $best_score || ($score == $best_score && [join $sequence ""] < [join $best ""])} {
                set best $sequence
                set best_score $score
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    error "ardmesh: devices: the ratio [join [lmap count $units {expr {2 * $count}}] :] cannot sit on a common centroid in one row (searched up to $search_dummies inner dummies)"
}

# MIRROR ROW
proc ardmesh::mirror_row {cell args} {
    set settings [options mirror_row $args {type ! w ! l ! devices ! gate ! source ! rail !}]
    dict with settings {}
    device_kind $type
    if {[llength $devices] < 2} {
        error "ardmesh: devices: a mirror needs at least two devices"
    }
    set names {}
    set units {}
    foreach device $devices {
        if {[llength $device] != 3} {
            error "ardmesh: devices: '$device' must be name, fingers and drain net"
        }
        lassign $device name fingers drain
        if {![string is integer -strict $fingers] || $fingers <= 0} {
            error "ardmesh: devices: $name has '$fingers' fingers, which is not a positive whole number"
        }
        if {$fingers % 2 != 0} {
            error "ardmesh: devices: $name has an odd finger count ($fingers), so its drains cannot be shared inside it and the row would end on a drain"
        }
        if {$name in $names} {
            error "ardmesh: devices: $name is named twice"
        }
        lappend names $name
        lappend units [expr {$fingers / 2}]
    }
    set letters [mirror_letters [llength $devices]]
    set sequence [mirror_arrangement $letters $units]
    set pattern "D[join [units_to_fingers $sequence] {}]D"

    set nets {}
    set map {}
    foreach device $devices letter $letters {
        lassign $device name fingers drain
        dict set nets $letter [dict create d $drain g $gate s $source]
        dict set map $name $letter
    }
    set row [device_row $cell -type $type -pattern $pattern -w $w -l $l -nets $nets -rail $rail]
    dict set row devices $map
    dict set row inner_dummies [llength [lsearch -all -exact $sequence d]]
    return $row
}
