proc ring {cell args} {
    set settings [dict merge {-type ptap -box {0 0 10 6} -net VSS} $args]
    return [ardmesh::guard_ring $cell {*}$settings]
}

proc paint_at {layer x y} {
    box values [expr {$x - 0.005}]um [expr {$y - 0.005}]um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    select clear
    select area $layer
    set found [expr {[lindex [what -list] 0] ne ""}]
    select clear
    return $found
}

# CLOSED RING
test ring-corners {contacts reach all four corners of a ptap ring} -body {
    ring ring_corners
    load ring_corners
    set inset 0.18
    lmap {x y} [list -$inset -$inset [expr {10 + $inset}] -$inset -$inset [expr {6 + $inset}] [expr {10 + $inset}] [expr {6 + $inset}]] {
        paint_at psc $x $y
    }
} -result {1 1 1 1}

test ring-sides {contacts run along each side} -body {
    ring ring_sides
    load ring_sides
    lmap {x y} {5 -0.18 5 6.18 -0.18 3 10.18 3} {paint_at psc $x $y}
} -result {1 1 1 1}

test ring-ntap-well {an ntap ring sits in NWell over the whole box} -body {
    ring ring_ntap -type ntap -net VDD
    load ring_ntap
    list [paint_at nsc 5 -0.18] [paint_at nwell 5 3] [paint_at nwell -0.5 -0.5]
} -result {1 1 1}

test ring-connected {a ring and its Metal1 extract as one net} -body {
    set frame [ring ring_net]
    load ring_net
    box values {*}[lmap value [dict get $frame sides left] {string cat $value um}]
    label VSS c metal1
    extract do local
    extract all
    set channel [open ring_net.ext]
    set nodes [regexp -all -line {^(node|substrate) } [read $channel]]
    close $channel
    set nodes
} -result 1

# REFUSALS
test ring-off-grid {a box off the grid is refused} -body {
    list [refusal {ring ring_grid -box {0 0 10.0025 6}}] [drawn ring_grid]
} -match glob -result {{*box x1 = 10.0025 um is off the 0.005 um grid*} 0}

test ring-narrow {a ring under a contacted tie is refused} -body {
    refusal {ring ring_thin -width 0.295}
} -match glob -result {*width = 0.295 um is under the minimum 0.3 um*}

test ring-unknown {an unknown tap type is refused} -body {
    refusal {ring ring_nokit -type nokit}
} -match glob -result {*tap type 'nokit' is unknown*}

test ring-garbled-box {a box of three numbers is refused} -body {
    refusal {ring ring_box3 -box {0 0 10}}
} -match glob -result {*box must be four numbers*}
