# A closed tie ring around a clear box. Its contacts run the whole length of every side,
# corners included, which keeps the tie Activ within LU.d1 of a contact everywhere.

proc ardmesh::guard_ring {cell args} {
    set settings [options guard_ring $args {type ! box ! net ! width 0.36}]
    dict with settings {}
    set kind [tap_kind $type]
    if {[llength $box] != 4} {
        error "ardmesh: box must be four numbers, x0 y0 x1 y1"
    }
    foreach value $box name {x0 y0 x1 y1} {
        on_grid "box $name" $value
    }
    lassign $box x0 y0 x1 y1
    at_least width $width [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}] "Cnt.a + 2 Cnt.c, a contacted tie"
    if {[nm $x1] - [nm $x0] < [nm [rule Act.b]] || [nm $y1] - [nm $y0] < [nm [rule Act.b]]} {
        error "ardmesh: box $box is narrower than the Activ space [rule Act.b] um (Act.b)"
    }
    if {$net eq ""} {
        error "ardmesh: net: a guard ring needs its net"
    }

    new_cell $cell

    # TIE ACTIV
    set diff [dict get $kind diff]
    set r $width
    paint_box $diff [expr {$x0 - $r}] [expr {$y0 - $r}] [expr {$x1 + $r}] $y0
    paint_box $diff [expr {$x0 - $r}] $y1 [expr {$x1 + $r}] [expr {$y1 + $r}]
    paint_box $diff [expr {$x0 - $r}] $y0 $x0 $y1
    paint_box $diff $x1 $y0 [expr {$x1 + $r}] $y1

    # CONTACTS AND METAL1
    set metal_width 0.30
    set sides {}
    foreach {layer inset} [list [dict get $kind contact] [expr {($r - [rule Cnt.a]) / 2.0}] metal1 [expr {($r - $metal_width) / 2.0}]] {
        set a [expr {$r - $inset}]
        set b $inset
        set boxes [list \
            bottom [paint_box $layer [expr {$x0 - $a}] [expr {$y0 - $a}] [expr {$x1 + $a}] [expr {$y0 - $b}]] \
            top    [paint_box $layer [expr {$x0 - $a}] [expr {$y1 + $b}] [expr {$x1 + $a}] [expr {$y1 + $a}]] \
            left   [paint_box $layer [expr {$x0 - $a}] [expr {$y0 - $a}] [expr {$x0 - $b}] [expr {$y1 + $a}]] \
            right  [paint_box $layer [expr {$x1 + $b}] [expr {$y0 - $a}] [expr {$x1 + $a}] [expr {$y1 + $a}]]]
        if {$layer eq "metal1"} {
            set sides $boxes
        }
    }

    # WELL
    set outer [grow $box $r]
    set bounds $outer
    if {[dict get $kind well] ne ""} {
        set bounds [paint_box [dict get $kind well] {*}[grow $outer [rule NW.e]]]
    }
    set bounds [lmap value $bounds {grid_round $value}]

    return [dict create cell $cell type $type net $net box $box bbox $bounds sides $sides \
        terminals [dict create $net [dict values $sides]] \
        width [grid_round [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
        height [grid_round [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
}

# STAND-ALONE CELL
# A primitive placed at the origin of a new top cell inside a ring of its type. The tie net's
# tracks run out over the ring's left side and drop to it, and every track is labelled as a port.
proc ardmesh::enclose {top inner args} {
    set settings [options enclose $args {ring ! net ! margin 0.6}]
    dict with settings {}
    set ring_cell ${top}_ring
    set box [lmap value [grow [dict get $inner bbox] $margin] {grid_round $value}]
    set frame [guard_ring $ring_cell -type $ring -box $box -net $net]

    new_cell $top
    place [dict get $inner cell] 0 0
    place $ring_cell 0 0

    set left [dict get $frame sides left]
    set x [expr {([lindex $left 0] + [lindex $left 2]) / 2.0}]
    foreach track [dict get [dict get $inner terminals] $net] {
        lassign $track x0 y0 x1 y1
        paint_box metal2 [expr {[lindex $left 0]}] $y0 $x0 $y1
        via_stack metal1 metal2 [grid_round $x] [grid_round [expr {($y0 + $y1) / 2.0}]]
    }

    set ports {}
    dict for {name tracks} [dict get $inner terminals] {
        if {$name eq $net} continue
        label_box $name metal2 [lindex $tracks 0]
        lappend ports $name
    }
    label_box $net metal1 [dict get $frame sides bottom]
    lappend ports $net

    return [dict create cell $top inner $inner ring $frame ports $ports bbox [dict get $frame bbox] \
        width [dict get $frame width] height [dict get $frame height]]
}
