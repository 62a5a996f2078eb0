# PAIR ARRANGEMENT
# Two rows of two-finger units that share a drain, ABBA in the upper row and BAAB in the lower,
# so each device's fingers in one row sit where the other's sit in the other row. Each row holds
# half of each device, which puts both centroids on one point in y as well as in x.

namespace eval ardmesh {
    # A Metal1 riser joins each net's two tracks, a number of track pitches out from their
    # ends. A's nets go left and B's right at equal steps, so that both devices get the same
    # metal and vias.
    variable pair_risers {
        source left 0
        rail right 0
        drain_a left 1
        drain_b right 1
        gate_a left 2
        gate_b right 2
    }
}

proc ardmesh::pair_patterns {fingers} {
    set units {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend units [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    }
    set upper "D[join [units_to_fingers $units] {}]D"
    return [list $upper [string map {A B B A} $upper]]
}

proc ardmesh::pair_check {settings} {
    dict with settings {}
    device_kind $type
    if {![string is integer -strict $fingers] || $fingers <= 0} {
        error "ardmesh: fingers = '$fingers' is not a positive whole number"
    }
    if {$fingers % 4 != 0} {
        error "ardmesh: fingers = $fingers per device cannot be split over two rows on a common centroid, because each row needs the same whole number of two-finger units of both devices (counts that work are multiples of 4, such as 4, 8 and 12)"
    }
    foreach {name value} [list drains $drains gates $gates] {
        if {[llength $value] != 2} {
            error "ardmesh: $name: '$value' must be two nets, one for device A and one for device B"
        }
    }
    set names [concat $drains $gates [list $source $rail]]
    foreach net $names {
        if {$net eq ""} {
            error "ardmesh: nets: the drains, gates, source and rail need a net each, and one of '$names' is empty"
        }
    }
    if {[llength [lsort -unique $names]] != 6} {
        error "ardmesh: nets: the drains, gates, source and rail must be six different nets, and '$names' repeats one"
    }
    unused_cells [list $cell ${cell}_upper ${cell}_lower]
}

proc ardmesh::flip_box {bounds offset} {
    lassign $bounds x0 y0 x1 y1
    return [lmap value [list $x0 [expr {$offset - $y1}] $x1 [expr {$offset - $y0}]] {grid_round $value}]
}

# DIFFERENTIAL PAIR
proc ardmesh::diff_pair {cell args} {
    variable track_width
    variable track_pitch
    variable riser_width
    variable via_size
    variable pair_risers

    set settings [options diff_pair $args {type ! w ! l ! fingers ! drains ! gates ! source ! rail !}]
    dict set settings cell $cell
    pair_check $settings
    dict with settings {}

    lassign $drains drain_a drain_b
    lassign $gates gate_a gate_b
    set nets [dict create A [dict create d $drain_a g $gate_a s $source] B [dict create d $drain_b g $gate_b s $source]]
    lassign [pair_patterns $fingers] upper_pattern lower_pattern
    foreach pattern [list $upper_pattern $lower_pattern] {
        row_check [dict create type $type pattern $pattern w $w l $l nets $nets rail $rail]
    }

    # ROWS
    set upper [device_row ${cell}_upper -type $type -pattern $upper_pattern -w $w -l $l -nets $nets -rail $rail]
    set lower [device_row ${cell}_lower -type $type -pattern $lower_pattern -w $w -l $l -nets $nets -rail $rail]

    # The lower row is flipped, so that its strip tracks face the upper row's and its gate tracks
    # lie below it. Its tracks then stand in the mirror order of the upper row's.
    set space [expr {$track_pitch - $track_width}]
    set offset [grid_round [expr {[lindex [dict get $upper bbox] 1] + [lindex [dict get $lower bbox] 1] - $space}]]
    new_cell $cell
    place ${cell}_upper 0 0
    box values 0um ${offset}um 0um ${offset}um
    getcell ${cell}_lower v child 0 0

    set tracks [dict create]
    dict for {net boxes} [dict get $upper terminals] {
        dict lappend tracks $net {*}$boxes
    }
    dict for {net boxes} [dict get $lower terminals] {
        dict lappend tracks $net {*}[lmap bounds $boxes {flip_box $bounds $offset}]
    }
    set bounds [union [dict get $upper bbox] [flip_box [dict get $lower bbox] $offset]]

    # RISERS BETWEEN THE ROWS
    set roles [dict create source $source rail $rail drain_a $drain_a drain_b $drain_b gate_a $gate_a gate_b $gate_b]
    set half [expr {$track_width / 2.0}]
    set terminals [dict create]
    foreach {role side step} $pair_risers {
        set net [dict get $roles $role]
        set ys {}
        set joined {}
        foreach track [dict get $tracks $net] {
            lassign $track x0 y0 x1 y1
            set y [expr {($y0 + $y1) / 2.0}]
            lappend ys $y
            if {$side eq "left"} {
                set x [expr {$x0 + $half - $step * $track_pitch}]
                set end [expr {$x - $half}]
                if {$step > 0} {
                    paint_box metal2 $end $y0 $x0 $y1
                }
                lappend joined [list [grid_round $end] $y0 $x1 $y1]
            } else {
                set x [expr {$x1 - $half + $step * $track_pitch}]
                set end [expr {$x + $half}]
                if {$step > 0} {
                    paint_box metal2 $x1 $y0 $end $y1
                }
                lappend joined [list $x0 $y0 [grid_round $end] $y1]
            }
            paint_box via1 [expr {$x - $via_size / 2.0}] [expr {$y - $via_size / 2.0}] \
                [expr {$x + $via_size / 2.0}] [expr {$y + $via_size / 2.0}]
        }
        set riser [paint_box metal1 [expr {$x - $riser_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
            [expr {$x + $riser_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]]
        dict set terminals $net $joined
        foreach track $joined {
            set bounds [union $bounds $track]
        }
        set bounds [union $bounds $riser]
    }
    set bounds [lmap value $bounds {grid_round $value}]

    set gate_boxes [dict create]
    dict for {letter boxes} [dict get $upper gates] {
        dict lappend gate_boxes $letter {*}$boxes
    }
    dict for {letter boxes} [dict get $lower gates] {
        dict lappend gate_boxes $letter {*}[lmap box $boxes {flip_box $box $offset}]
    }

    return [dict create cell $cell type $type w $w l $l fingers $fingers \
        patterns [list $upper_pattern $lower_pattern] rows [list ${cell}_upper ${cell}_lower] \
        devices $nets gates $gate_boxes terminals $terminals bbox $bounds \
        width [grid_round [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
        height [grid_round [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
}
