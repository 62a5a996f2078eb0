package require Tcl 8.6

namespace eval gmid {
    variable folder [file join [file dirname [file normalize [info script]]] tables]
    variable loaded {}
    variable columns {
        gmid {l_um vgs gm_id id_per_w gds_per_w gm_gds ft_hz cgg_per_w vth}
        gds {l_um gm_id_target vgs vds id_per_w gm_id gds_per_w gm_gds}
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Quantities that grow exponentially with Vgs in weak inversion are interpolated on a
    # log scale, the others on a linear one.
    variable logarithmic {id_per_w gds_per_w ft_hz}
    variable linear {vgs gm_gds cgg_per_w vth}
}

# TABLE FILES
proc gmid::table {kind device corner temperature} {
    variable folder
    return [file join $folder ${kind}_${device}_${corner}_$temperature.csv]
}

proc gmid::load {path kind} {
    variable loaded
    variable columns
    variable number
    if {[dict exists $loaded $kind $path]} {
        return [dict get $loaded $kind $path]
    }
    if {![file exists $path]} {
        error "gmid: there is no table $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![string match "#*" [lindex $lines 0]]} {
        error "gmid: $path does not start with a comment line"
    }
    set names [dict get $columns $kind]
    if {[lindex $lines 1] ne [join $names ,]} {
        error "gmid: line 2 of $path is not the header [join $names ,]"
    }
    set rows {}
    set count 2
    foreach line [lrange $lines 2 end] {
        incr count
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            error "gmid: line $count of $path has [llength $fields] fields, not [llength $names]"
        }
        set row {}
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "gmid: line $count of $path holds '$field' for $name, which is not a number"
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "gmid: $path holds no rows"
    }
    dict set loaded $kind $path $rows
    return $rows
}

proc gmid::select {rows path criteria} {
    set selected {}
    foreach row $rows {
        set match 1
        dict for {name value} $criteria {
            if {abs([dict get $row $name] - $value) > 1e-9} {
                set match 0
            }
        }
        if {$match} {
            lappend selected $row
        }
    }
    if {$selected eq ""} {
        set held [lsort -unique [lmap row $rows {
            join [lmap name [dict keys $criteria] {dict get $row $name}] /
        }]]
        error "gmid: $path has no rows at [join [dict keys $criteria] /] [join [dict values $criteria] /], it holds [join $held {, }]"
    }
    return $selected
}

proc gmid::sorted {rows name} {
    set keyed [lmap row $rows {list [dict get $row $name] $row}]
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

# GM/ID LOOKUP
# Only the rows from the gm/Id peak up are used. Below the peak gm/Id repeats values from above
# it, and near Vgs 0 at -40 C the model's gm turns negative.
proc gmid::falling_side {rows path} {
    set rows [sorted $rows vgs]
    set start [expr {[llength $rows] - 1}]
    while {$start > 0 && [dict get [lindex $rows $start-1] gm_id] >= [dict get [lindex $rows $start] gm_id]} {
        incr start -1
    }
    set side [lrange $rows $start end]
    foreach row $side {
        foreach name {gm_id id_per_w gds_per_w ft_hz} {
            if {[dict get $row $name] <= 0} {
                error "gmid: $path holds $name [dict get $row $name] at Vgs [dict get $row vgs] V above the gm/Id peak"
            }
        }
    }
    return $side
}

proc gmid::between {high low share} {
    variable logarithmic
    variable linear
    set point {}
    foreach name $linear {
        set a [dict get $high $name]
        dict set point $name [expr {$a + $share * ([dict get $low $name] - $a)}]
    }
    foreach name $logarithmic {
        set a [dict get $high $name]
        dict set point $name [expr {$a * pow(double([dict get $low $name]) / $a, $share)}]
    }
    return $point
}

proc gmid::interpolate {rows path gm_id} {
    set side [falling_side $rows $path]
    set peak [dict get [lindex $side 0] gm_id]
    set least [dict get [lindex $side end] gm_id]
    if {$gm_id > $peak || $gm_id < $least} {
        error "gmid: gm/Id $gm_id is outside the range of $path, from $least to $peak"
    }
    set high [lindex $side 0]
    set low $high
    foreach next [lrange $side 1 end] {
        set low $next
        if {$gm_id >= [dict get $low gm_id]} {
            break
        }
        set high $low
    }
    set top [dict get $high gm_id]
    set bottom [dict get $low gm_id]
    set share [expr {$top == $bottom ? 0.0 : double($top - $gm_id) / ($top - $bottom)}]
    return [dict merge [dict create gm_id $gm_id] [between $high $low $share]]
}

proc gmid::table_bias_point {path length gm_id} {
    return [interpolate [select [load $path gmid] $path [list l_um $length]] $path $gm_id]
}

proc gmid::bias_point {device corner temperature length gm_id} {
    return [table_bias_point [table gmid $device $corner $temperature] $length $gm_id]
}

# Current density rises with Vgs on the falling side, so gm/Id is read against log Id/W.
proc gmid::table_density_gm_id {path length id_per_w} {
    set side [falling_side [select [load $path gmid] $path [list l_um $length]] $path]
    set least [dict get [lindex $side 0] id_per_w]
    set most [dict get [lindex $side end] id_per_w]
    if {$id_per_w < $least || $id_per_w > $most} {
        error "gmid: Id/W $id_per_w A/um is outside the range of $path above the gm/Id peak, from $least to $most"
    }
    set low [lindex $side 0]
    set high $low
    foreach next [lrange $side 1 end] {
        set high $next
        if {$id_per_w <= [dict get $high id_per_w]} {
            break
        }
        set low $high
    }
    set bottom [dict get $low id_per_w]
    set top [dict get $high id_per_w]
    set share [expr {$top == $bottom ? 0.0 : log(double($id_per_w) / $bottom) / log(double($top) / $bottom)}]
    set a [dict get $low gm_id]
    return [expr {$a + $share * ([dict get $high gm_id] - $a)}]
}

proc gmid::density_gm_id {device corner temperature length id_per_w} {
    return [table_density_gm_id [table gmid $device $corner $temperature] $length $id_per_w]
}

# GDS LOOKUP
# The scan runs down from 0.6 V and stops at the first crossing, which is the rail's swing budget
# even where gm/gds recovers at a lower Vds.
proc gmid::fall_vds {rows path} {
    set rows [sorted $rows vds]
    set top [lindex $rows end]
    if {abs([dict get $top vds] - 0.6) > 1e-9} {
        error "gmid: the rows of $path end at Vds [dict get $top vds] V, not at 0.6 V"
    }
    if {[dict get $top gm_gds] <= 0} {
        error "gmid: $path holds gm/gds [dict get $top gm_gds] at Vds 0.6 V"
    }
    set limit [expr {[dict get $top gm_gds] * pow(10, -6 / 20.0)}]
    for {set index [expr {[llength $rows] - 2}]} {$index >= 0} {incr index -1} {
        set low [lindex $rows $index]
        if {[dict get $low gm_gds] <= $limit} {
            set high [lindex $rows $index+1]
            set a [dict get $high gm_gds]
            set share [expr {double($a - $limit) / ($a - [dict get $low gm_gds])}]
            set vds [dict get $high vds]
            return [expr {$vds + $share * ([dict get $low vds] - $vds)}]
        }
    }
    error "gmid: gm/gds in $path does not fall 6 dB below its value at 0.6 V, down to Vds [dict get [lindex $rows 0] vds] V"
}

proc gmid::table_swing_vds {path length gm_id_target} {
    return [fall_vds [select [load $path gds] $path [list l_um $length gm_id_target $gm_id_target]] $path]
}

proc gmid::swing_vds {device corner temperature length gm_id_target} {
    return [table_swing_vds [table gds $device $corner $temperature] $length $gm_id_target]
}
