proc ardmesh::grid_round {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ardmesh::paint_box {layer x0 y0 x1 y1} {
    set bounds [lmap value [list $x0 $y0 $x1 $y1] {grid_round $value}]
    box values {*}[lmap value $bounds {string cat $value um}]
    paint $layer
    return $bounds
}

proc ardmesh::label_box {text layer bounds} {
    box values {*}[lmap value $bounds {string cat $value um}]
    label $text c $layer
    port make
}

# A primitive that draws several cells checks all their names before it draws the first.
proc ardmesh::unused_cells {names} {
    foreach name $names {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            error "ardmesh: cell $name is drawn already in this run"
        }
    }
}

proc ardmesh::new_cell {name} {
    unused_cells [list $name]
    load $name -silent
    box values 0 0 0 0
}

proc ardmesh::grow {bounds margin} {
    lassign $bounds x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

proc ardmesh::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

# OUTPUT
# Cells are written under build/ from the project root, the .mag views with their subcells and one GDS each.
proc ardmesh::write_cell {cell} {
    file mkdir build/mag build/gds
    load $cell -silent
    set names {}
    foreach name [cellname list allcells] {
        if {[string match ardmesh_* $name] || [string match (*) $name]} continue
        cellname filepath $name build/mag
        lappend names $name
    }
    writeall force {*}$names
    gds write build/gds/$cell.gds
}
