namespace eval ardmesh {
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable vias {via1 via2 via3 via4}
}

proc ardmesh::wire {layer bounds} {
    variable metals
    if {$layer ni $metals} {
        error "ardmesh: wire: layer '$layer' is not one of [join $metals {, }]"
    }
    if {[llength $bounds] != 4} {
        error "ardmesh: wire: bounds must be four numbers, x0 y0 x1 y1"
    }
    foreach value $bounds {
        on_grid "wire bounds" $value
    }
    return [paint_box $layer {*}$bounds]
}

# A via stack centred on a point, from one metal up to another, each cut at its minimum size.
proc ardmesh::via_stack {from to x y} {
    variable metals
    variable vias
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0 || $high < 0 || $high <= $low} {
        error "ardmesh: via_stack: from '$from' to '$to' is not a rise between two metals"
    }
    on_grid "via x" $x
    on_grid "via y" $y
    set half 0.10
    set boxes {}
    for {set level $low} {$level < $high} {incr level} {
        lappend boxes [paint_box [lindex $vias $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $boxes
}

proc ardmesh::place {cell x y} {
    on_grid "place x" $x
    on_grid "place y" $y
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}
