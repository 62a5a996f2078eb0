# CAP ARRAY GEOMETRY
# Every unit is an instance of one unit cell, so a dummy's two plates meet only in the array
# cell, where the kit's KLayout LVS keeps it. Rows sit on one pitch. The channel above a row
# holds the TopMetal1 straps of the row's top nets and the channel below it the Metal5 straps
# of its bottom nets. A unit reaches the nearest strap straight on its plate's metal and a
# farther one over a jumper, on Metal5 under the top straps and on Metal4 under the bottom
# straps. Every strap runs left to a Metal4 trunk of its net. A dummy ties its top plate to
# its own bottom plate through TopVia1, so it needs only a bottom strap.

namespace eval ardmesh {
    variable strap_width 0.30
    variable strap_pitch 0.60
    variable trunk_width 0.30
    variable trunk_pitch 0.60
    variable top_via 0.62
    # Magic's tech file keeps Via4 0.81 um from a MIM (its MIM.i), which the KLayout deck does not check.
    variable via4_to_mim 0.81
}

# CHECKS
proc ardmesh::cmim_unit {unit} {
    if {[llength $unit] == 1} {
        at_least unit $unit [rule MIM.a] MIM.a
        set unit [list $unit $unit]
    } elseif {[llength $unit] == 2} {
        foreach value $unit name {w l} {
            at_least "unit $name" $value [rule MIM.a] MIM.a
        }
    } else {
        error "ardmesh: unit must be one size for a square, or a width and a length, in um"
    }
    lassign $unit w l
    set area [expr {[nm $w] * [nm $l]}]
    set shown [format %g [expr {$area / 1.0e6}]]
    if {$area < round([rule MIM.f] * 1.0e6)} {
        error "ardmesh: unit area = $shown um^2 is under the minimum [format %g [rule MIM.f]] um^2 (MIM.f)"
    }
    if {$area > round([rule MIM.g] * 1.0e6)} {
        error "ardmesh: unit area = $shown um^2 is over the maximum [format %g [rule MIM.g]] um^2 (MIM.g)"
    }
    return [list $w $l]
}

proc ardmesh::cmim_nets {nets} {
    if {[llength $nets] == 0 || [llength $nets] % 2 != 0} {
        error "ardmesh: nets must be pairs of a group letter and its top and bottom nets"
    }
    dict for {group plates} $nets {
        if {![regexp {^[A-Z]$} $group]} {
            error "ardmesh: nets: group '$group' must be one capital letter"
        }
        if {[llength $plates] % 2 != 0} {
            error "ardmesh: nets: group $group must give top and bottom nets"
        }
        foreach plate {top bottom} {
            if {![dict exists $plates $plate] || [dict get $plates $plate] eq ""} {
                error "ardmesh: nets: group $group has no $plate net"
            }
        }
        if {[dict get $plates top] eq [dict get $plates bottom]} {
            error "ardmesh: nets: group $group has both plates on [dict get $plates top], which shorts it"
        }
    }
}

# Rows come back bottom first, with the ring of dummies around them.
proc ardmesh::cmim_grid {pattern nets dummy} {
    if {[llength $pattern] == 0} {
        error "ardmesh: pattern has no rows"
    }
    set columns [string length [lindex $pattern 0]]
    set index 0
    foreach row $pattern {
        incr index
        if {![regexp {^[A-Z]+$} $row]} {
            error "ardmesh: pattern: row $index '$row' must be capital letters, one a unit"
        }
        if {[string length $row] != $columns} {
            error "ardmesh: pattern: row $index has [string length $row] units and row 1 has $columns (rows of unequal length)"
        }
    }
    cmim_nets $nets
    set letters [lsort -unique [split [join $pattern ""] ""]]
    foreach letter $letters {
        if {![dict exists $nets $letter]} {
            error "ardmesh: pattern: letter $letter names no group in nets (unknown group)"
        }
    }
    foreach group [dict keys $nets] {
        if {$group ni $letters} {
            error "ardmesh: nets: group $group has no unit in the pattern (empty group)"
        }
    }
    if {$dummy eq ""} {
        error "ardmesh: dummy: the dummy ring needs a net, or none for no ring"
    }

    set rows {}
    foreach row [lreverse $pattern] {
        set units [split $row ""]
        if {$dummy ne "none"} {
            set units [list dummy {*}$units dummy]
        }
        lappend rows $units
    }
    if {$dummy ne "none"} {
        set ring [lrepeat [expr {$columns + 2}] dummy]
        set rows [list $ring {*}$rows $ring]
    }
    return $rows
}

# Nets of one row's straps, the net with the most units first so that it needs no jumper.
# Ties keep the order of the row, as lsort is stable.
proc ardmesh::strap_order {nets} {
    set counts [dict create]
    foreach net $nets {
        dict incr counts $net
    }
    set keyed [lmap {net count} $counts {list $net $count}]
    return [lmap item [lsort -integer -decreasing -index 1 $keyed] {lindex $item 0}]
}

# Half of what a size lacks of a minimum, rounded up to the grid.
proc ardmesh::half_shortfall {size minimum} {
    set lack [expr {[nm $minimum] - [nm $size]}]
    if {$lack <= 0} {
        return 0.0
    }
    set grid [nm [rule grid]]
    return [expr {(($lack + 2 * $grid - 1) / (2 * $grid)) * $grid / 1000.0}]
}

proc ardmesh::via4_box {x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    return [paint_box via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc ardmesh::via5_box {x y} {
    variable top_via
    set half [expr {$top_via / 2.0}]
    return [paint_box via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc ardmesh::cmim_unit_cell {cell w l} {
    set rim [rule MIM.c]
    set extend_x [half_shortfall $w [rule TM1.a]]
    set extend_y [half_shortfall $l [rule TM1.a]]
    new_cell $cell
    paint_box metal5 -$rim -$rim [expr {$w + $rim}] [expr {$l + $rim}]
    paint_box metal6 -$extend_x -$extend_y [expr {$w + $extend_x}] [expr {$l + $extend_y}]
    paint_box mimcc 0 0 $w $l
}

proc ardmesh::cmim_vias {vias} {
    foreach {type x y} $vias {
        if {$type eq "via4"} {
            via4_box [grid_round $x] [grid_round $y]
        } else {
            via5_box [grid_round $x] [grid_round $y]
        }
    }
}

# Each group's plates, unit count and centroid, from the units drawn.
proc ardmesh::cmim_groups {units plates} {
    set groups [dict create]
    dict for {group pair} $plates {
        set count 0
        set sum_x 0.0
        set sum_y 0.0
        foreach unit $units {
            if {[dict get $unit group] ne $group} continue
            lassign [dict get $unit box] x0 y0 x1 y1
            incr count
            set sum_x [expr {$sum_x + ($x0 + $x1) / 2.0}]
            set sum_y [expr {$sum_y + ($y0 + $y1) / 2.0}]
        }
        dict set groups $group [dict create top [dict get $pair top] bottom [dict get $pair bottom] units $count \
            centroid [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]]
    }
    return $groups
}

# CAP ARRAY
proc ardmesh::cmim_array {cell args} {
    variable strap_width
    variable strap_pitch
    variable trunk_width
    variable trunk_pitch
    variable top_via
    variable via4_to_mim
    variable via_size

    set settings [options cmim_array $args {unit ! pattern ! nets ! dummy !}]
    dict with settings {}
    lassign [cmim_unit $unit] w l
    set rows [cmim_grid $pattern $nets $dummy]
    set plates $nets
    if {$dummy ne "none"} {
        dict set plates dummy [dict create top $dummy bottom $dummy]
    }

    # STRAPS OF EACH ROW
    set top_nets {}
    set bottom_nets {}
    foreach units $rows {
        set tops {}
        foreach group $units {
            if {$group ne "dummy"} {
                lappend tops [dict get $plates $group top]
            }
        }
        lappend top_nets [strap_order $tops]
        lappend bottom_nets [strap_order [lmap group $units {dict get $plates $group bottom}]]
    }
    set most_top [tcl::mathfunc::max {*}[lmap tops $top_nets {llength $tops}]]
    set most_bottom [tcl::mathfunc::max {*}[lmap bottoms $bottom_nets {llength $bottoms}]]

    # PITCHES
    # Heights above a row run up from its MIM's top edge, heights below it down from its bottom edge.
    set rim [rule MIM.c]
    set extend_x [half_shortfall $w [rule TM1.a]]
    set extend_y [half_shortfall $l [rule TM1.a]]
    set pitch_x [grid_round [expr {$w + max([rule MIM.b], 2 * $rim + [rule M5.f], [rule TM1.b] + 2 * $extend_x)}]]

    set via_low [expr {$rim + [rule MIM.d] + [rule M5.b]}]
    set landing_top [expr {$via_low + [rule TV1.c] + [rule TV1.a] + [rule TV1.d]}]
    set landings [expr {$most_top > 1 || $dummy ne "none"}]
    set top_base [expr {$landings ? $landing_top + [rule TM1.b] : [rule MIM.e]}]
    set top_pitch [expr {[rule TM1.a] + [rule TM1.b]}]
    set tab_end [expr {$via4_to_mim + $via_size + 0.05}]
    set bottom_base [expr {$most_bottom > 1 ? $tab_end + [rule M5.f] : $rim}]
    # The nearest bottom strap takes the straight tabs and is as wide as a plate there, so
    # the next strap keeps the wide-line space from it.
    set bottom_offsets {}
    for {set j 0} {$j < $most_bottom} {incr j} {
        lappend bottom_offsets [expr {$bottom_base + $j * $strap_pitch + ($j > 0 ? [rule M5.f] - $strap_pitch + $strap_width : 0.0)}]
    }

    set above {}
    set below {}
    foreach tops $top_nets bottoms $bottom_nets {
        if {[llength $tops] > 0} {
            lappend above [expr {$top_base + ([llength $tops] - 1) * $top_pitch + [rule TM1.a]}]
        } else {
            lappend above $landing_top
        }
        lappend below [expr {[lindex $bottom_offsets [llength $bottoms]-1] + $strap_width}]
    }
    set channel [expr {[tcl::mathfunc::max {*}$above] + max([tcl::mathfunc::max {*}$below], [rule TM1.b] + $extend_y)}]
    set pitch_y [grid_round [expr {$l + $channel}]]
    set row_count [llength $rows]
    set column_count [llength [lindex $rows 0]]
    set base [grid_round [lindex $below 0]]
    set top_edge [grid_round [expr {$base + ($row_count - 1) * $pitch_y + $l + [lindex $above end]}]]

    # TRUNK PLACES
    # Top trunks sit nearest the array and bottom trunks beyond them, one pitch further apart.
    # Side by side over the height of the array, a group's two trunks would add several
    # femtofarads between its plates.
    set trunk_nets {}
    foreach plate {top bottom} {
        dict for {group pair} $plates {
            set net [dict get $pair $plate]
            if {$net ni $trunk_nets && !($group eq "dummy" && $plate eq "top")} {
                lappend trunk_nets $net
            }
        }
        lappend trunk_nets ""
    }
    set trunk_x {}
    set index 0
    foreach net $trunk_nets {
        if {$net ne ""} {
            dict set trunk_x $net [grid_round [expr {-2 * $rim - $top_via / 2.0 - $index * $trunk_pitch}]]
        }
        incr index
    }
    set trunk_nets [lsearch -all -inline -not -exact $trunk_nets ""]

    # UNIT CELL
    set unit_cell ${cell}_unit
    unused_cells [list $cell $unit_cell]
    cmim_unit_cell $unit_cell $w $l

    # Vias are painted last, so that no metal painted after them covers their cuts.
    new_cell $cell
    set vias {}
    set taps [dict create]
    set units_drawn {}
    set top_straps [dict create]
    set bottom_straps [dict create]
    set overlap 0.3
    for {set r 0} {$r < $row_count} {incr r} {
        set y [grid_round [expr {$base + $r * $pitch_y}]]
        set top [expr {$y + $l}]
        set tops [lindex $top_nets $r]
        set bottoms [lindex $bottom_nets $r]
        set reach [dict create]
        set column 0
        foreach group [lindex $rows $r] {
            set x [grid_round [expr {$column * $pitch_x}]]
            place $unit_cell $x $y
            lappend units_drawn [dict create group $group row $r column $column box [list $x $y [grid_round [expr {$x + $w}]] [grid_round $top]]]
            set centre [grid_round [expr {$x + $w / 2.0}]]
            set left [expr {$x - $extend_x}]
            set right [expr {$x + $w + $extend_x}]

            # top plate
            if {$group eq "dummy"} {
                paint_box metal6 $left [expr {$top - $overlap}] $right [expr {$top + $landing_top}]
                paint_box metal5 [expr {$centre - $top_via / 2.0}] [expr {$top + $rim - $overlap}] \
                    [expr {$centre + $top_via / 2.0}] [expr {$top + $via_low + $top_via}]
                lappend vias via5 $centre [expr {$top + $via_low + $top_via / 2.0}]
            } else {
                set net [dict get $plates $group top]
                set j [lsearch -exact $tops $net]
                set strap_low [expr {$top + $top_base + $j * $top_pitch}]
                if {$j == 0} {
                    paint_box metal6 $left [expr {$top - $overlap}] $right $strap_low
                } else {
                    set strap_middle [expr {$strap_low + [rule TM1.a] / 2.0}]
                    paint_box metal6 $left [expr {$top - $overlap}] $right [expr {$top + $landing_top}]
                    paint_box metal5 [expr {$centre - $top_via / 2.0}] [expr {$top + $via_low}] \
                        [expr {$centre + $top_via / 2.0}] [expr {$strap_middle + $top_via / 2.0}]
                    lappend vias via5 $centre [expr {$top + $via_low + $top_via / 2.0}] via5 $centre $strap_middle
                }
                dict set reach top $net $right
            }

            # bottom plate
            set net [dict get $plates $group bottom]
            set j [lsearch -exact $bottoms $net]
            set strap_high [expr {$y - [lindex $bottom_offsets $j]}]
            set plate_low [expr {$y - $rim + $overlap}]
            if {$j == 0} {
                paint_box metal5 [expr {$x - $rim}] $strap_high [expr {$x + $w + $rim}] $plate_low
            } else {
                set strap_middle [expr {$strap_high - $strap_width / 2.0}]
                set via_y [expr {$y - $via4_to_mim - $via_size / 2.0}]
                paint_box metal5 [expr {$x - $rim}] [expr {$y - $tab_end}] [expr {$x + $w + $rim}] $plate_low
                paint_box metal4 [expr {$centre - $trunk_width / 2.0}] [expr {$strap_middle - $via_size / 2.0 - 0.05}] \
                    [expr {$centre + $trunk_width / 2.0}] [expr {$via_y + $via_size / 2.0 + 0.05}]
                lappend vias via4 $centre $via_y via4 $centre $strap_middle
            }
            dict set reach bottom $net [expr {$x + $w + $rim}]
            incr column
        }

        # top straps
        set j 0
        foreach net $tops {
            set low [expr {$top + $top_base + $j * $top_pitch}]
            set middle [grid_round [expr {$low + [rule TM1.a] / 2.0}]]
            set tx [dict get $trunk_x $net]
            dict lappend top_straps $net [paint_box metal6 [expr {$tx - $top_via / 2.0 - [rule TV1.d] + [rule TV1.c]}] $low \
                [dict get $reach top $net] [expr {$low + [rule TM1.a]}]]
            dict lappend taps $net [list $middle via5 via4]
            incr j
        }

        # bottom straps
        set j 0
        foreach net $bottoms {
            set high [expr {$y - [lindex $bottom_offsets $j]}]
            set middle [grid_round [expr {$high - $strap_width / 2.0}]]
            set tx [dict get $trunk_x $net]
            dict lappend bottom_straps $net [paint_box metal5 [expr {$tx - $trunk_width / 2.0}] [expr {$high - $strap_width}] \
                [dict get $reach bottom $net] $high]
            dict lappend taps $net [list $middle via4]
            incr j
        }
    }

    # TRUNKS
    # A net with one strap needs no trunk, and a trunk of one tap would be under the Metal4 area rule.
    set trunks [dict create]
    dict for {net list} $taps {
        if {[llength $list] < 2} continue
        set tx [dict get $trunk_x $net]
        set ys [lmap tap $list {lindex $tap 0}]
        dict set trunks $net [paint_box metal4 [expr {$tx - $trunk_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $via_size / 2.0 - 0.05}] \
            [expr {$tx + $trunk_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $via_size / 2.0 + 0.05}]]
        foreach tap $list {
            foreach type [lrange $tap 1 end] {
                lappend vias $type $tx [lindex $tap 0]
            }
        }
    }

    # VIAS
    cmim_vias $vias

    # GROUPS AND TERMINALS
    set groups [cmim_groups $units_drawn $plates]
    # Terminals follow the groups, top before bottom, which is the order of the schematics' ports.
    set terminals [dict create]
    set layers [dict create]
    set port_nets {}
    dict for {group pair} $plates {
        foreach net [list [dict get $pair top] [dict get $pair bottom]] {
            if {$net ni $port_nets} {
                lappend port_nets $net
            }
        }
    }
    foreach net $port_nets {
        if {[dict exists $bottom_straps $net]} {
            dict set terminals $net [dict get $bottom_straps $net]
            dict set layers $net metal5
        } else {
            dict set terminals $net [dict get $top_straps $net]
            dict set layers $net metal6
        }
    }

    set x_left [tcl::mathfunc::min {*}[lmap box [concat {*}[dict values $top_straps] {*}[dict values $bottom_straps]] {lindex $box 0}]]
    set x_right [expr {($column_count - 1) * $pitch_x + $w + $rim}]
    set bounds [lmap value [list $x_left 0 $x_right $top_edge] {grid_round $value}]
    return [dict create cell $cell unit_cell $unit_cell unit [list $w $l] pattern $pattern dummy $dummy \
        rows $row_count columns $column_count pitch [list $pitch_x $pitch_y] \
        groups $groups units $units_drawn terminals $terminals layers $layers trunks $trunks \
        top_straps $top_straps bottom_straps $bottom_straps bbox $bounds \
        width [grid_round [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
        height [grid_round [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
}

# STAND-ALONE CELL
# The array at the origin of a new top cell, each net labelled as a port on its first strap.
proc ardmesh::cmim_cell {top array} {
    new_cell $top
    place [dict get $array cell] 0 0
    set ports {}
    dict for {net boxes} [dict get $array terminals] {
        label_box $net [dict get $array layers $net] [lindex $boxes 0]
        lappend ports $net
    }
    return [dict create cell $top array $array ports $ports bbox [dict get $array bbox] \
        width [dict get $array width] height [dict get $array height]]
}

# COMMON PLATE ARRAY
# The charge-domain form of the array. Every group shares one top plate, a TopMetal1 mesh
# over all units, and has a bottom plate of its own. Each unit's Metal5 plate has a tab on
# its right with a Via4 down to a Metal4 strap of its net under the row, at a height that is
# the same for every unit of that net. The straps run left to a Metal5 trunk of their net.
# A dummy ring shares one Metal5 ring and one TopMetal1 ring, tied by TopVia1 on the right.
namespace eval ardmesh {
    variable tab_width 0.30
}

proc ardmesh::cmim_common_checks {pattern top bottoms dummy} {
    if {$top eq ""} {
        error "ardmesh: top: the common plate needs a net"
    }
    if {[llength $bottoms] == 0 || [llength $bottoms] % 2 != 0} {
        error "ardmesh: bottoms must be pairs of a group letter and its bottom net"
    }
    set nets [dict create]
    set seen [dict create]
    dict for {group net} $bottoms {
        if {[dict exists $seen $net]} {
            error "ardmesh: bottoms: groups [dict get $seen $net] and $group share the bottom net $net"
        }
        dict set seen $net $group
        dict set nets $group [dict create top $top bottom $net]
    }
    if {$dummy ne "none" && ($dummy eq $top || [dict exists $seen $dummy])} {
        error "ardmesh: dummy: the dummy ring's net $dummy is a plate of the array"
    }
    set rows [cmim_grid $pattern $nets $dummy]

    # POINT SYMMETRY
    # Sums of indices stay integers, so a centroid half a pitch off is not lost to rounding.
    set row_count [llength $pattern]
    set column_count [string length [lindex $pattern 0]]
    foreach group [dict keys $nets] {
        set count 0
        set sum_row 0
        set sum_column 0
        set r 0
        foreach row $pattern {
            foreach column [lsearch -all [split $row ""] $group] {
                incr count
                incr sum_row $r
                incr sum_column $column
            }
            incr r
        }
        if {2 * $sum_row != $count * ($row_count - 1) || 2 * $sum_column != $count * ($column_count - 1)} {
            error "ardmesh: pattern: the centroid of group $group is off the centre of the array (point symmetry)"
        }
    }
    return [list $nets $rows]
}

# Shapes of the array cell, as layer and box, metal before vias.
proc ardmesh::cmim_common_geometry {w l rows nets dummy} {
    variable strap_width
    variable strap_pitch
    variable trunk_width
    variable trunk_pitch
    variable top_via
    variable via4_to_mim
    variable via_size
    variable tab_width

    # PITCHES
    set rim [rule MIM.c]
    set extend_x [half_shortfall $w [rule TM1.a]]
    set extend_y [half_shortfall $l [rule TM1.a]]
    set tab_end [expr {$via4_to_mim + $via_size + 0.05}]
    set gap_x [expr {max([rule MIM.b], $tab_end + [rule M5.f] + $rim, $rim + [rule TM1.b] + $extend_x)}]
    set gap_y [expr {max([rule MIM.b], 2 * $rim + [rule M5.f], $rim + [rule TM1.b] + $extend_y)}]
    set pitch_x [grid_round [expr {$w + $gap_x}]]
    set pitch_y [grid_round [expr {$l + $gap_y}]]
    set row_count [llength $rows]
    set column_count [llength [lindex $rows 0]]
    set ring [expr {$dummy ne "none"}]

    # STRAP HEIGHTS
    # One height a net, centred on the unit, so that every unit of a group sees the same wiring.
    set order [dict keys $nets]
    set count [llength $order]
    set heights [dict create]
    set index 0
    foreach group $order {
        dict set heights $group [grid_round [expr {$l / 2.0 + ($index - ($count - 1) / 2.0) * $strap_pitch}]]
        incr index
    }
    set low [expr {[dict get $heights [lindex $order 0]] - $tab_width / 2.0}]
    set high [expr {[dict get $heights [lindex $order end]] + $tab_width / 2.0}]
    if {$low < -$rim - 1e-9 || $high > $l + $rim + 1e-9} {
        error "ardmesh: bottoms: $count straps at a [format %g $strap_pitch] um pitch do not fit beside a plate [format %g [expr {$l + 2 * $rim}]] um high"
    }

    set trunk_x [dict create]
    set index 0
    foreach group $order {
        dict set trunk_x $group [grid_round [expr {-$rim - [rule M5.f] - $trunk_width / 2.0 - $index * $trunk_pitch}]]
        incr index
    }

    # UNITS, TABS AND STRAPS
    set shapes {}
    set vias {}
    set units {}
    set straps [dict create]
    set overlap 0.3
    for {set r 0} {$r < $row_count} {incr r} {
        set y [grid_round [expr {$r * $pitch_y}]]
        set ends [dict create]
        set column 0
        foreach group [lindex $rows $r] {
            set x [grid_round [expr {$column * $pitch_x}]]
            lappend units [dict create group $group row $r column $column x $x y $y \
                box [list $x $y [grid_round [expr {$x + $w}]] [grid_round [expr {$y + $l}]]]]
            if {$group ne "dummy"} {
                set middle [expr {$y + [dict get $heights $group]}]
                set via_x [expr {$x + $w + $via4_to_mim + $via_size / 2.0}]
                lappend shapes metal5 [list [expr {$x + $w + $rim - $overlap}] [expr {$middle - $tab_width / 2.0}] \
                    [expr {$x + $w + $tab_end}] [expr {$middle + $tab_width / 2.0}]]
                lappend vias via4 $via_x $middle
                dict set ends $group [expr {$via_x + $via_size / 2.0 + 0.05}]
            }
            incr column
        }
        dict for {group end} $ends {
            set middle [expr {$y + [dict get $heights $group]}]
            set tx [dict get $trunk_x $group]
            set box [list [expr {$tx - $trunk_width / 2.0}] [expr {$middle - $strap_width / 2.0}] $end [expr {$middle + $strap_width / 2.0}]]
            lappend shapes metal4 $box
            dict lappend straps $group $middle
            lappend vias via4 $tx $middle
        }
    }

    # TRUNKS
    # A trunk is at least 0.5 um long, which keeps one of a single strap over the Metal5 area rule.
    set trunks [dict create]
    dict for {group middles} $straps {
        set tx [dict get $trunk_x $group]
        set y0 [expr {[tcl::mathfunc::min {*}$middles] - $via_size / 2.0 - 0.05}]
        set y1 [expr {max([tcl::mathfunc::max {*}$middles] + $via_size / 2.0 + 0.05, $y0 + 0.5)}]
        set box [list [expr {$tx - $trunk_width / 2.0}] $y0 [expr {$tx + $trunk_width / 2.0}] $y1]
        lappend shapes metal5 $box
        dict set trunks [dict get $nets $group bottom] [lmap value $box {grid_round $value}]
    }

    # COMMON TOP PLATE
    # A TopMetal1 strap runs over each row and each column of units and on past the outer
    # units by a rim, so that every unit's rim lies under the same four pieces of the plate.
    # One sheet over all would cover the rims of inner units whole and of outer units in part.
    set first [expr {$ring ? 1 : 0}]
    set last_column [expr {$column_count - 1 - $first}]
    set last_row [expr {$row_count - 1 - $first}]
    set x0 [expr {$first * $pitch_x - $rim}]
    set x1 [expr {$last_column * $pitch_x + $w + $rim}]
    set y0 [expr {$first * $pitch_y - $rim}]
    set y1 [expr {$last_row * $pitch_y + $l + $rim}]
    set half [expr {[rule TM1.a] / 2.0}]
    set plate {}
    for {set r $first} {$r <= $last_row} {incr r} {
        set middle [expr {$r * $pitch_y + $l / 2.0}]
        lappend plate [list $x0 [expr {$middle - $half}] $x1 [expr {$middle + $half}]]
    }
    for {set c $first} {$c <= $last_column} {incr c} {
        set middle [expr {$c * $pitch_x + $w / 2.0}]
        lappend plate [list [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1]
    }
    foreach box $plate {
        lappend shapes metal6 $box
    }

    # DUMMY RING
    set right_x [expr {($column_count - 1) * $pitch_x + $w}]
    set top_y [expr {($row_count - 1) * $pitch_y + $l}]
    set right_edge [expr {$right_x + $tab_end}]
    set ring_box {}
    if {$ring} {
        set via_low [expr {$rim + [rule MIM.d] + [rule M5.b]}]
        set landing [expr {$via_low + [rule TV1.c] + [rule TV1.a] + [rule TV1.d]}]
        foreach layer {metal5 metal6} margin_x [list $rim $extend_x] margin_y [list $rim $extend_y] {
            lappend shapes $layer [list -$margin_x -$margin_y [expr {$right_x + $margin_x}] [expr {$l + $margin_y}]]
            lappend shapes $layer [list -$margin_x [expr {$top_y - $l - $margin_y}] [expr {$right_x + $margin_x}] [expr {$top_y + $margin_y}]]
            lappend shapes $layer [list -$margin_x -$margin_y [expr {$w + $margin_x}] [expr {$top_y + $margin_y}]]
        }
        lappend shapes metal5 [list [expr {$right_x - $w - $rim}] -$rim [expr {$right_x + $via_low + $top_via}] [expr {$top_y + $rim}]]
        lappend shapes metal6 [list [expr {$right_x - $w - $extend_x}] -$extend_y [expr {$right_x + $landing}] [expr {$top_y + $extend_y}]]
        for {set r 0} {$r < $row_count} {incr r} {
            lappend vias via5 [expr {$right_x + $via_low + $top_via / 2.0}] [expr {$r * $pitch_y + $l / 2.0}]
        }
        set right_edge [expr {$right_x + $landing}]
        set ring_box [lmap value [list -$rim -$rim [expr {$right_x + $rim}] [expr {$l + $rim}]] {grid_round $value}]
    }

    # BOUNDS
    set left_edge [expr {[tcl::mathfunc::min {*}[dict values $trunk_x]] - $trunk_width / 2.0}]
    set bounds [lmap value [list $left_edge -$rim $right_edge [expr {$top_y + $rim}]] {grid_round $value}]
    return [dict create shapes $shapes vias $vias units $units trunks $trunks plate [lmap box $plate {lmap value $box {grid_round $value}}] \
        ring $ring_box pitch [list $pitch_x $pitch_y] rows $row_count columns $column_count bbox $bounds]
}

proc ardmesh::cmim_common {cell args} {
    set settings [options cmim_common $args {unit ! pattern ! top ! bottoms ! dummy !}]
    dict with settings {}
    lassign [cmim_unit $unit] w l
    lassign [cmim_common_checks $pattern $top $bottoms $dummy] nets rows
    set geometry [cmim_common_geometry $w $l $rows $nets $dummy]
    set unit_cell ${cell}_unit
    unused_cells [list $cell $unit_cell]

    # UNIT CELL
    cmim_unit_cell $unit_cell $w $l

    # ARRAY CELL
    # Vias are painted last, so that no metal painted after them covers their cuts.
    new_cell $cell
    foreach unit [dict get $geometry units] {
        place $unit_cell [dict get $unit x] [dict get $unit y]
    }
    foreach {layer box} [dict get $geometry shapes] {
        paint_box $layer {*}$box
    }
    cmim_vias [dict get $geometry vias]

    # GROUPS AND TERMINALS
    set groups [cmim_groups [dict get $geometry units] $nets]
    set terminals [dict create $top [dict get $geometry plate]]
    set layers [dict create $top metal6]
    dict for {net box} [dict get $geometry trunks] {
        dict set terminals $net [list $box]
        dict set layers $net metal5
    }
    if {$dummy ne "none"} {
        dict set terminals $dummy [list [dict get $geometry ring]]
        dict set layers $dummy metal5
    }

    set bounds [dict get $geometry bbox]
    return [dict create cell $cell unit_cell $unit_cell unit [list $w $l] pattern $pattern dummy $dummy top $top \
        rows [dict get $geometry rows] columns [dict get $geometry columns] pitch [dict get $geometry pitch] \
        groups $groups units [dict get $geometry units] terminals $terminals layers $layers \
        trunks [dict get $geometry trunks] plate [dict get $geometry plate] bbox $bounds \
        mim_area [expr {[llength [dict get $geometry units]] * [nm $w] * [nm $l] / 1.0e6}] \
        width [grid_round [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
        height [grid_round [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
}
