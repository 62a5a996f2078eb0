# ROUTING HELPERS
test route-wire {a wire on the grid is painted and returned} -body {
    ardmesh::new_cell route_wire
    ardmesh::wire metal2 {0 0 2.0 0.3}
} -result {0.0 0.0 2.0 0.3}

test route-wire-layer {a wire on a layer that is no metal is refused} -body {
    refusal {ardmesh::wire poly {0 0 2.0 0.3}}
} -match glob -result {*layer 'poly' is not one of metal1*}

test route-wire-grid {a wire 2.5 nm off the grid is refused} -body {
    refusal {ardmesh::wire metal1 {0 0 2.0025 0.3}}
} -match glob -result {*off the 0.005 um grid*}

test route-via-stack {a stack from Metal1 to Metal3 has two cuts} -body {
    ardmesh::new_cell route_via
    llength [ardmesh::via_stack metal1 metal3 1.0 1.0]
} -result 2

test route-via-down {a stack that falls is refused} -body {
    refusal {ardmesh::via_stack metal3 metal1 1.0 1.0}
} -match glob -result {*is not a rise between two metals*}
