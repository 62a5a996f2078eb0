# ROW GEOMETRY
# A row of fingers along x. Strip k is the shared diffusion left of finger k, so a row of n
# fingers has n + 1 strips. Gate nets run on Metal2 tracks above the row, diffusion nets on
# tracks below, and every finger and strip reaches its track on a Metal1 riser.

namespace eval ardmesh {
    variable track_width 0.30
    variable track_pitch 0.60
    variable riser_width 0.21
    variable via_size 0.20
    variable pad_poly 0.30
}

proc ardmesh::row_runs {fingers} {
    set runs {}
    set start 0
    set count [llength $fingers]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $fingers $i] ne [lindex $fingers $start]} {
            lappend runs [list [lindex $fingers $start] $start [expr {$i - $start}]]
            set start $i
        }
    }
    return $runs
}

proc ardmesh::row_strips {fingers nets} {
    set count [llength $fingers]
    set strips [lrepeat [expr {$count + 1}] {}]
    set runs [row_runs $fingers]

    # devices
    foreach run $runs {
        lassign $run letter start length
        if {$letter eq "D"} continue
        if {$length % 2 != 0} {
            error "ardmesh: pattern: device $letter has a run of $length fingers at finger $start, so the run would end on a drain (every run needs an even finger count)"
        }
        set source [dict get $nets $letter s]
        set drain [dict get $nets $letter d]
        for {set j 0} {$j <= $length} {incr j} {
            set net [expr {$j % 2 == 0 ? $source : $drain}]
            set k [expr {$start + $j}]
            set old [lindex $strips $k]
            if {$old ne "" && $old ne $net} {
                error "ardmesh: pattern: strip $k is both $old and $net (devices that meet must share their source net)"
            }
            lset strips $k $net
        }
    }

    # dummies
    foreach run $runs {
        lassign $run letter start length
        if {$letter ne "D"} continue
        set left [lindex $strips $start]
        set right [lindex $strips [expr {$start + $length}]]
        if {$left ne "" && $right ne "" && $left ne $right} {
            error "ardmesh: pattern: a dummy at finger $start sits between $left and $right"
        }
        set net [expr {$left ne "" ? $left : $right}]
        if {$net eq ""} {
            error "ardmesh: pattern: a row of dummies alone has no source net"
        }
        for {set j 0} {$j <= $length} {incr j} {
            lset strips [expr {$start + $j}] $net
        }
    }
    return $strips
}

proc ardmesh::row_check {settings} {
    dict with settings {}
    set kind [device_kind $type]
    at_least w $w [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}] "Cnt.a + 2 Cnt.c, a contacted finger"
    at_least l $l [rule Gat.a] Gat.a

    if {![regexp {^[A-Z]+$} $pattern]} {
        error "ardmesh: pattern '$pattern' must be capital letters, one a finger, D for a dummy"
    }
    set fingers [split $pattern ""]
    foreach letter [lsort -unique $fingers] {
        if {$letter eq "D"} continue
        if {![dict exists $nets $letter]} {
            error "ardmesh: nets: device $letter of the pattern has no nets"
        }
        foreach terminal {d g s} {
            if {![dict exists $nets $letter $terminal]} {
                error "ardmesh: nets: device $letter has no $terminal net"
            }
        }
    }
    if {[lindex $fingers 0] ne "D" || [lindex $fingers end] ne "D"} {
        error "ardmesh: pattern '$pattern' must start and end on a dummy finger"
    }
    if {$rail eq ""} {
        error "ardmesh: rail: dummies need an off rail for their gates"
    }
    set strips [row_strips $fingers $nets]
    return [list $kind $fingers $strips]
}

proc ardmesh::unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

proc ardmesh::device_row {cell args} {
    variable track_width
    variable track_pitch
    variable riser_width
    variable via_size
    variable pad_poly

    set settings [options device_row $args {type ! pattern ! w ! l ! nets ! rail !}]
    lassign [row_check $settings] kind fingers strips
    dict with settings {}

    # PITCHES
    set contact [rule Cnt.a]
    set to_gate [rule Cnt.f]
    set enclosure [rule Cnt.c]
    set inner [expr {$contact + 2 * $to_gate}]
    set outer [expr {$enclosure + $contact + $to_gate}]
    set count [llength $fingers]
    set right [expr {2 * $outer + $count * $l + ($count - 1) * $inner}]

    set strip_x {}
    lappend strip_x [expr {$enclosure + $contact / 2.0}]
    for {set k 1} {$k < $count} {incr k} {
        lappend strip_x [expr {$outer + $k * $l + ($k - 1) * $inner + $inner / 2.0}]
    }
    lappend strip_x [expr {$right - $enclosure - $contact / 2.0}]

    set gate_x {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gate_x [expr {$outer + $i * ($l + $inner)}]
    }

    # TRACKS
    set gate_nets {}
    foreach letter $fingers {
        lappend gate_nets [expr {$letter eq "D" ? $rail : [dict get $nets $letter g]}]
    }
    set gate_tracks [unique $gate_nets]
    set strip_tracks [unique $strips]
    set joined {}
    foreach net $gate_tracks {
        if {$net in $strip_tracks} {
            lappend joined $net
        }
    }

    # The gate contact sits higher than Cnt.e asks, so that its Metal1 clears the strips' Metal1 by M1.b.
    set pad_bottom [expr {$w + [rule Cnt.e] + 0.16 - [rule Cnt.d]}]
    set pad_top [expr {$pad_bottom + $contact + 2 * [rule Cnt.d]}]
    set gate_base [expr {$pad_top + 0.2 + $track_width / 2.0}]
    set strip_base [expr {-[rule Gat.c] - 0.2 - $track_width / 2.0}]
    set x_left -0.5
    set x_right [expr {$right + 0.6 * ([llength $joined] + 1)}]

    new_cell $cell

    # DIFFUSION AND GATES
    set diffusion [paint_box [dict get $kind diff] 0 0 $right $w]
    set gates {}
    set half_pad [expr {max($l, $pad_poly) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x0 [lindex $gate_x $i]
        set x1 [expr {$x0 + $l}]
        set centre [expr {$x0 + $l / 2.0}]
        paint_box poly $x0 [expr {-[rule Gat.c]}] $x1 $pad_bottom
        paint_box poly [expr {$centre - $half_pad}] $pad_bottom [expr {$centre + $half_pad}] $pad_top
        paint_box pc [expr {$centre - $contact / 2.0}] [expr {$pad_bottom + [rule Cnt.d]}] \
            [expr {$centre + $contact / 2.0}] [expr {$pad_bottom + [rule Cnt.d] + $contact}]
        dict lappend gates [lindex $fingers $i] [list [grid_round $x0] 0 [grid_round $x1] $w]

        set track [lsearch -exact $gate_tracks [lindex $gate_nets $i]]
        set y [expr {$gate_base + $track * $track_pitch}]
        paint_box metal1 [expr {$centre - $riser_width / 2.0}] [expr {$pad_bottom + [rule Cnt.d] - [rule M1.c1]}] \
            [expr {$centre + $riser_width / 2.0}] [expr {$y + $track_width / 2.0}]
        paint_box via1 [expr {$centre - $via_size / 2.0}] [expr {$y - $via_size / 2.0}] \
            [expr {$centre + $via_size / 2.0}] [expr {$y + $via_size / 2.0}]
    }

    # DIFFUSION CONTACTS
    for {set k 0} {$k <= $count} {incr k} {
        set centre [lindex $strip_x $k]
        paint_box [dict get $kind contact] [expr {$centre - $contact / 2.0}] $enclosure \
            [expr {$centre + $contact / 2.0}] [expr {$w - $enclosure}]
        set track [lsearch -exact $strip_tracks [lindex $strips $k]]
        set y [expr {$strip_base - $track * $track_pitch}]
        paint_box metal1 [expr {$centre - $riser_width / 2.0}] [expr {$y - $track_width / 2.0}] \
            [expr {$centre + $riser_width / 2.0}] [expr {$w - $enclosure + [rule M1.c1]}]
        paint_box via1 [expr {$centre - $via_size / 2.0}] [expr {$y - $via_size / 2.0}] \
            [expr {$centre + $via_size / 2.0}] [expr {$y + $via_size / 2.0}]
    }

    # METAL2 TRACKS
    set terminals {}
    foreach net $gate_tracks {
        set y [expr {$gate_base + [lsearch -exact $gate_tracks $net] * $track_pitch}]
        dict lappend terminals $net [paint_box metal2 $x_left [expr {$y - $track_width / 2.0}] $x_right [expr {$y + $track_width / 2.0}]]
    }
    foreach net $strip_tracks {
        set y [expr {$strip_base - [lsearch -exact $strip_tracks $net] * $track_pitch}]
        dict lappend terminals $net [paint_box metal2 $x_left [expr {$y - $track_width / 2.0}] $x_right [expr {$y + $track_width / 2.0}]]
    }

    # JOINED NETS
    set index 0
    foreach net $joined {
        incr index
        set centre [expr {$right + 0.6 * $index}]
        set top [expr {$gate_base + [lsearch -exact $gate_tracks $net] * $track_pitch}]
        set bottom [expr {$strip_base - [lsearch -exact $strip_tracks $net] * $track_pitch}]
        paint_box metal1 [expr {$centre - $riser_width / 2.0}] [expr {$bottom - $track_width / 2.0}] \
            [expr {$centre + $riser_width / 2.0}] [expr {$top + $track_width / 2.0}]
        foreach y [list $top $bottom] {
            paint_box via1 [expr {$centre - $via_size / 2.0}] [expr {$y - $via_size / 2.0}] \
                [expr {$centre + $via_size / 2.0}] [expr {$y + $via_size / 2.0}]
        }
    }

    # WELL
    if {[dict get $kind well] ne ""} {
        paint_box [dict get $kind well] {*}[grow $diffusion [rule NW.c]]
    }

    set bounds [list [expr {$x_left}] [expr {$strip_base - ([llength $strip_tracks] - 1) * $track_pitch - $track_width / 2.0}] \
        $x_right [expr {$gate_base + ([llength $gate_tracks] - 1) * $track_pitch + $track_width / 2.0}]]
    if {[dict get $kind well] ne ""} {
        set bounds [union $bounds [grow $diffusion [rule NW.c]]]
    }
    set bounds [lmap value $bounds {grid_round $value}]

    return [dict create cell $cell type $type w $w l $l pattern $pattern \
        fingers $fingers strips $strips gates $gates terminals $terminals \
        diffusion $diffusion bbox $bounds \
        width [grid_round [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] \
        height [grid_round [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]]
}
