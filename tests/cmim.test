namespace eval cmim {
    variable binary_nets {A {top T bottom BA} B {top T bottom BB} C {top T bottom BC} D {top T bottom BD} E {top T bottom BE}}
    variable binary_units {2 2 4 8 16}
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    # The wiring between a group's plates adds about 1.8 % to a 5 um unit, and a unit on the
    # wrong net moves a group by 12.5 % or more.
    variable tolerance 0.03
}

proc cmim::draw {cell args} {
    set settings [dict merge {-unit 5.0 -pattern {AB BA} -nets {A {top TA bottom BA} B {top TB bottom BB}} -dummy none} $args]
    return [ardmesh::cmim_array $cell {*}$settings]
}

proc cmim::nothing_drawn {cell} {
    return [expr {![drawn $cell] && ![drawn ${cell}_unit]}]
}

# EXTRACTION READER
# Units read back from Magic's extraction of a flattened copy, so the tests judge the layout
# itself. Magic gives a MIM's lower left corner, w along x and l along y.
proc cmim::devices {cell} {
    variable found
    if {![info exists found($cell)]} {
        load $cell -silent
        flatten ${cell}_flat
        load ${cell}_flat -silent
        extract do local
        extract all
        set channel [open ${cell}_flat.ext]
        set found($cell) [ext_devices ${cell}_flat [read $channel]]
        close $channel
    }
    return $found($cell)
}

proc cmim::ext_devices {cell text} {
    set scale {}
    set devices {}
    foreach line [split $text "\n"] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} continue
        if {![string match "device *" $line]} continue
        if {$scale eq ""} {
            error "cmim::devices: $cell.ext has no scale line before its devices"
        }
        set tokens $line
        if {[lindex $tokens 2] ne "cap_cmim"} {
            error "cmim::devices: $cell.ext holds a device that is no cap_cmim: $line"
        }
        lassign [lrange $tokens 3 4] x0 y0
        set index 7
        set size {}
        while {[regexp {^(\w+)=(\S+)$} [lindex $tokens $index] -> key value]} {
            dict set size $key $value
            incr index
        }
        set terminals [lrange $tokens [expr {$index + 1}] end]
        if {![dict exists $size w] || ![dict exists $size l] || [llength $terminals] != 6} {
            error "cmim::devices: a device line does not have w, l, top and bottom: $line"
        }
        set unit [expr {$scale / 100.0}]
        lappend devices [dict create x [expr {$x0 * $unit}] y [expr {$y0 * $unit}] \
            w [expr {[dict get $size w] * $unit}] l [expr {[dict get $size l] * $unit}] \
            top [lindex $terminals 0] bottom [lindex $terminals 3]]
    }
    if {$devices eq ""} {
        error "cmim::devices: $cell.ext holds no device"
    }
    return $devices
}

# Units are told apart by their plates' nets, top first.
proc cmim::groups {devices} {
    set groups {}
    foreach device $devices {
        dict lappend groups [list [dict get $device top] [dict get $device bottom]] $device
    }
    return $groups
}

proc cmim::centroid {devices} {
    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach device $devices {
        set a [expr {[dict get $device w] * [dict get $device l]}]
        set area [expr {$area + $a}]
        set sum_x [expr {$sum_x + $a * ([dict get $device x] + [dict get $device w] / 2.0)}]
        set sum_y [expr {$sum_y + $a * ([dict get $device y] + [dict get $device l] / 2.0)}]
    }
    return [list [expr {$sum_x / $area}] [expr {$sum_y / $area}]]
}

# The widest spread of the centroids of the groups named, in x and y.
proc cmim::spread {groups pairs} {
    if {[llength $pairs] < 2} {
        error "cmim::spread: fewer than two groups"
    }
    set xs {}
    set ys {}
    foreach pair $pairs {
        if {![dict exists $groups $pair]} {
            error "cmim::spread: no unit has the plates $pair"
        }
        lassign [centroid [dict get $groups $pair]] x y
        lappend xs $x
        lappend ys $y
    }
    return [list [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
        [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
}

proc cmim::within_step {spread} {
    lassign $spread x y
    return [expr {$x <= 0.005 + 1e-9 && $y <= 0.005 + 1e-9}]
}

proc cmim::binary_pairs {} {
    variable binary_nets
    return [lmap {group plates} $binary_nets {list [dict get $plates top] [dict get $plates bottom]}]
}

# Units of a group, dummies left out, whose point reflection through the centre of all
# units holds no unit of the same group within a grid step.
proc cmim::unpaired {devices} {
    if {[llength $devices] == 0} {
        error "cmim::unpaired: no unit to judge"
    }
    set xs {}
    set ys {}
    foreach device $devices {
        lappend xs [dict get $device x] [expr {[dict get $device x] + [dict get $device w]}]
        lappend ys [dict get $device y] [expr {[dict get $device y] + [dict get $device l]}]
    }
    set sum_x [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set sum_y [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]
    set unpaired {}
    foreach device $devices {
        if {[dict get $device top] eq [dict get $device bottom]} continue
        set x [expr {$sum_x - [dict get $device x] - [dict get $device w]}]
        set y [expr {$sum_y - [dict get $device y] - [dict get $device l]}]
        set found 0
        foreach other $devices {
            if {[dict get $other top] eq [dict get $device top] && [dict get $other bottom] eq [dict get $device bottom] \
                    && abs([dict get $other x] - $x) <= 0.005 + 1e-9 && abs([dict get $other y] - $y) <= 0.005 + 1e-9} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend unpaired [list [dict get $device top] [dict get $device bottom] [dict get $device x] [dict get $device y]]
        }
    }
    return $unpaired
}

# MIM area of the flattened cell over its bounding box.
proc cmim::density {cell} {
    set area 0.0
    foreach device [devices $cell] {
        set area [expr {$area + [dict get $device w] * [dict get $device l]}]
    }
    load $cell -silent
    select top cell
    units microns
    lassign [box size] width height
    if {![string is double -strict $width] || $width <= 0 || $height <= 0} {
        error "cmim::density: cell $cell has no bounding box"
    }
    return [expr {$area / ($width * $height)}]
}

proc cmim::dense_enough {density} {
    return [expr {$density >= 0.40 - 1e-12}]
}

# MODEL PARAMETERS
# cap_cmim is a capacitor of CJ = cap_carea per square micron and CJSW per micron of edge,
# with w and l in microns. cap_carea comes from the typical section of cornerCAP.lib.
proc cmim::model {corner_file model_file} {
    foreach path [list $corner_file $model_file] {
        if {![file isfile $path]} {
            error "cmim::model: $path is missing"
        }
    }
    set channel [open $corner_file]
    set corners [read $channel]
    close $channel
    set channel [open $model_file]
    set models [read $channel]
    close $channel
    if {![regexp -nocase {\n\.LIB cap_typ\s*\n(.*?)\n\.ENDL cap_typ} $corners -> section]} {
        error "cmim::model: $corner_file has no section cap_typ"
    }
    if {![regexp -nocase {\.param\s+cap_carea\s*=\s*(\S+)} $section -> carea] || ![string is double -strict $carea]} {
        error "cmim::model: the section cap_typ of $corner_file gives no number for cap_carea"
    }
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $models -> card]} {
        error "cmim::model: $model_file has no model card cmim_core"
    }
    if {![regexp -nocase {CJ\s*=\s*cap_carea\y} $card]} {
        error "cmim::model: cmim_core in $model_file does not take CJ from cap_carea"
    }
    if {![regexp -nocase {CJSW\s*=\s*([^\s)]+)} $card -> cjsw] || ![string is double -strict $cjsw]} {
        error "cmim::model: cmim_core in $model_file gives no number for CJSW"
    }
    return [dict create carea $carea cjsw $cjsw]
}

proc cmim::kit_model {} {
    variable models
    return [model [file join $models cornerCAP.lib] [file join $models capacitors_mod.lib]]
}

proc cmim::unit_farads {model w l} {
    return [expr {[dict get $model carea] * $w * $l + [dict get $model cjsw] * 2.0 * ($w + $l)}]
}

# EXTRACTED NETLIST
proc cmim::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "cmim::netlist: '$text' is not a number"
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Units by their plates' nets, with w and l in microns, and the wiring capacitors by the two
# nets in sorted order. A line of any other kind is refused.
proc cmim::netlist {text} {
    set units [dict create]
    set wires [dict create]
    set count 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.(subckt|ends)\y} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        switch -regexp -- [string toupper [string index $line 0]] {
            X {
                if {[llength $tokens] != 6 || [lindex $tokens 3] ne "cap_cmim"} {
                    error "cmim::netlist: '$line' is no cap_cmim with its two nets, l and w"
                }
                set size {}
                foreach word [lrange $tokens 4 5] {
                    if {![regexp {^([lw])=(\S+)$} $word -> key value]} {
                        error "cmim::netlist: '$line' is no cap_cmim with its two nets, l and w"
                    }
                    dict set size $key [expr {round([spice_number $value] * 1e9) / 1000.0}]
                }
                if {[dict size $size] != 2} {
                    error "cmim::netlist: '$line' is no cap_cmim with its two nets, l and w"
                }
                dict lappend units [lrange $tokens 1 2] [list [dict get $size w] [dict get $size l]]
                incr count
            }
            C {
                if {[llength $tokens] != 4} {
                    error "cmim::netlist: '$line' is no capacitor between two nets"
                }
                set pair [lsort [lrange $tokens 1 2]]
                dict set wires $pair [expr {[spice_number [lindex $tokens 3]] + ([dict exists $wires $pair] ? [dict get $wires $pair] : 0.0)}]
            }
            R {
                if {[llength $tokens] != 4} {
                    error "cmim::netlist: '$line' is no resistor between two nets"
                }
                spice_number [lindex $tokens 3]
            }
            default {
                error "cmim::netlist: cannot read '$line'"
            }
        }
    }
    if {$count == 0} {
        error "cmim::netlist: the netlist holds no cap_cmim"
    }
    return [dict create units $units wires $wires]
}

# A group's capacitance is that of its units, from their extracted w and l, and of the wiring between its two plates.
proc cmim::group_farads {netlist model top bottom} {
    set units [dict get $netlist units]
    if {![dict exists $units [list $top $bottom]]} {
        error "cmim::group_farads: no unit runs from $top to $bottom"
    }
    set farads 0.0
    foreach size [dict get $units [list $top $bottom]] {
        set farads [expr {$farads + [unit_farads $model {*}$size]}]
    }
    set pair [lsort [list $top $bottom]]
    if {[dict exists $netlist wires $pair]} {
        set farads [expr {$farads + [dict get $netlist wires $pair]}]
    }
    return $farads
}

proc cmim::agrees {farads hand} {
    variable tolerance
    if {$hand <= 0} {
        error "cmim::agrees: the hand value $hand is not positive"
    }
    return [expr {abs($farads / $hand - 1.0) <= $tolerance + 1e-12}]
}

proc cmim::file_text {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The cell scripts write their views under the test folder. signoff extract runs the match
# against the schematics' netlists and writes build/extracted.
proc cmim::cell {name} {
    if {![drawn $name]} {
        namespace eval ::cell_script [list source [file join $::root cells $name.tcl]]
    }
}

proc cmim::extracted {name} {
    variable netlists
    if {![info exists netlists($name)]} {
        cell $name
        set here [pwd]
        cd $::root
        try {
            file delete [file join build extracted $name.spice]
            exec [file join $::root tools netlist.sh] $name 2>@1
            exec signoff extract [file join tests cases cmim_extract.toml] $name 2>@1
            set channel [open [file join build extracted $name.spice]]
            set netlists($name) [netlist [read $channel]]
            close $channel
        } finally {
            cd $here
        }
    }
    return $netlists($name)
}

# REFUSALS
test cmim-width-minimum {a unit 1.14 um wide is drawn} -body {
    dict get [cmim::draw cmim_w1140 -unit {1.14 2.0}] unit
} -result {1.14 2.0}

test cmim-width-under {a unit 1.135 um wide is refused and nothing is drawn} -body {
    list [refusal {cmim::draw cmim_w1135 -unit {1.135 2.0}}] [cmim::nothing_drawn cmim_w1135]
} -match glob -result {{*unit w = 1.135 um is under the minimum 1.14 um (MIM.a)*} 1}

test cmim-length-under {a unit 1.135 um long is refused} -body {
    list [refusal {cmim::draw cmim_l1135 -unit {2.0 1.135}}] [cmim::nothing_drawn cmim_l1135]
} -match glob -result {{*unit l = 1.135 um is under the minimum 1.14 um (MIM.a)*} 1}

test cmim-square-under {a square unit of 1.135 um is refused} -body {
    refusal {cmim::draw cmim_s1135 -unit 1.135}
} -match glob -result {*unit = 1.135 um is under the minimum 1.14 um (MIM.a)*}

test cmim-area-minimum {a unit of 1.14 by 1.145 um, 1.3053 um^2, is drawn} -body {
    dict get [cmim::draw cmim_a13053 -unit {1.14 1.145}] unit
} -result {1.14 1.145}

test cmim-area-under {a unit of 1.14 um square, 1.2996 um^2, meets MIM.a but is refused by MIM.f} -body {
    list [refusal {cmim::draw cmim_a12996 -unit 1.14}] [cmim::nothing_drawn cmim_a12996]
} -match glob -result {{*unit area = 1.2996 um^2 is under the minimum 1.3 um^2 (MIM.f)*} 1}

test cmim-area-maximum {a unit of 75 um square, 5625 um^2, is drawn} -body {
    dict get [cmim::draw cmim_a5625 -unit 75.0 -pattern {A} -nets {A {top TA bottom BA}}] unit
} -result {75.0 75.0}

test cmim-area-over {a unit of 75 by 75.005 um is refused by MIM.g} -body {
    list [refusal {cmim::draw cmim_a5625p -unit {75.0 75.005} -pattern {A} -nets {A {top TA bottom BA}}}] [cmim::nothing_drawn cmim_a5625p]
} -match glob -result {{*unit area = 5625.38 um^2 is over the maximum 5625 um^2 (MIM.g)*} 1}

test cmim-on-grid {a unit of 5.005 um is drawn} -body {
    dict get [cmim::draw cmim_g5005 -unit 5.005] unit
} -result {5.005 5.005}

test cmim-off-grid {a unit 2.5 nm off the grid is refused} -body {
    list [refusal {cmim::draw cmim_g50025 -unit 5.0025}] [cmim::nothing_drawn cmim_g50025]
} -match glob -result {{*unit = 5.0025 um is off the 0.005 um grid*} 1}

test cmim-off-grid-length {a length 2.5 nm off the grid is refused} -body {
    refusal {cmim::draw cmim_g50025l -unit {5.0 5.0025}}
} -match glob -result {*unit l = 5.0025 um is off the 0.005 um grid*}

test cmim-rows-short {a second row shorter than the first is refused} -body {
    list [refusal {cmim::draw cmim_rows_short -pattern {AB A}}] [cmim::nothing_drawn cmim_rows_short]
} -match glob -result {{*row 2 has 1 units and row 1 has 2 (rows of unequal length)*} 1}

test cmim-rows-long {a second row longer than the first is refused} -body {
    list [refusal {cmim::draw cmim_rows_long -pattern {A AB}}] [cmim::nothing_drawn cmim_rows_long]
} -match glob -result {{*row 2 has 2 units and row 1 has 1 (rows of unequal length)*} 1}

test cmim-empty-group {a group with no unit in the pattern is refused} -body {
    list [refusal {cmim::draw cmim_empty -nets {A {top TA bottom BA} B {top TB bottom BB} C {top TC bottom BC}}}] \
        [cmim::nothing_drawn cmim_empty]
} -match glob -result {{*group C has no unit in the pattern (empty group)*} 1}

test cmim-unknown-letter {a letter that names no group is refused} -body {
    list [refusal {cmim::draw cmim_unknown -pattern {ABX XBA}}] [cmim::nothing_drawn cmim_unknown]
} -match glob -result {{*letter X names no group in nets (unknown group)*} 1}

test cmim-unit-garbled {a unit size that is no number is refused} -body {
    refusal {cmim::draw cmim_unit_5u -unit 5u}
} -match glob -result {*unit = '5u' is not a number*}

test cmim-unit-three {a unit of three sizes is refused} -body {
    refusal {cmim::draw cmim_unit_three -unit {5 5 5}}
} -match glob -result {*unit must be one size for a square, or a width and a length*}

test cmim-pattern-lower {a pattern row in small letters is refused} -body {
    refusal {cmim::draw cmim_lower -pattern {ab ba}}
} -match glob -result {*row 1 'ab' must be capital letters*}

test cmim-pattern-none {a pattern with no rows is refused} -body {
    refusal {cmim::draw cmim_no_rows -pattern {}}
} -match glob -result {*pattern has no rows*}

test cmim-nets-no-bottom {a group without its bottom net is refused} -body {
    refusal {cmim::draw cmim_no_bottom -nets {A {top TA} B {top TB bottom BB}}}
} -match glob -result {*group A has no bottom net*}

test cmim-nets-garbled {a group whose nets are no pairs of plate and net is refused} -body {
    refusal {cmim::draw cmim_nets_garbled -nets {A {TA BA X} B {top TB bottom BB}}}
} -match glob -result {*group A must give top and bottom nets*}

test cmim-nets-shorted {a group with both plates on one net is refused} -body {
    refusal {cmim::draw cmim_shorted -nets {A {top X bottom X} B {top TB bottom BB}}}
} -match glob -result {*group A has both plates on X, which shorts it*}

test cmim-dummy-empty {a dummy ring without a net is refused} -body {
    list [refusal {cmim::draw cmim_dummy_empty -dummy {}}] [cmim::nothing_drawn cmim_dummy_empty]
} -match glob -result {{*dummy ring needs a net, or none*} 1}

test cmim-no-dummy-option {a call without -dummy is refused} -body {
    refusal {ardmesh::cmim_array cmim_no_dummy -unit 5.0 -pattern {AB} -nets {A {top TA bottom BA} B {top TB bottom BB}}}
} -match glob -result {*needs -dummy*}

test cmim-drawn-twice {a second array of one name is refused} -body {
    cmim::draw cmim_twice
    refusal {cmim::draw cmim_twice}
} -match glob -result {*cell cmim_twice is drawn already in this run*}

# COMMON PLATE ARRAY
proc cmim::common {cell args} {
    set settings [dict merge {-unit 5.0 -pattern {AB BA} -top T -bottoms {A BA B BB} -dummy VSS} $args]
    return [ardmesh::cmim_common $cell {*}$settings]
}

test cmim-common-off-centre {a group whose centroid is off the array's centre is refused and nothing is drawn} -body {
    list [refusal {cmim::common cmim_common_off -pattern {AB AB}}] [cmim::nothing_drawn cmim_common_off]
} -match glob -result {{*centroid of group A is off the centre of the array (point symmetry)*} 1}

test cmim-common-off-centre-rows {a group off the centre in y alone is refused} -body {
    refusal {cmim::common cmim_common_off_rows -pattern {AA BB}}
} -match glob -result {*centroid of group A is off the centre*}

test cmim-common-shared-bottom {two groups on one bottom net are refused} -body {
    refusal {cmim::common cmim_common_shared -bottoms {A X B X}}
} -match glob -result {*groups A and B share the bottom net X*}

test cmim-common-bottom-on-top {a group whose bottom net is the common plate is refused} -body {
    refusal {cmim::common cmim_common_short -bottoms {A T B BB}}
} -match glob -result {*group A has both plates on T, which shorts it*}

test cmim-common-dummy-on-top {a dummy ring on the common plate is refused} -body {
    list [refusal {cmim::common cmim_common_dummy_top -dummy T}] [refusal {cmim::common cmim_common_dummy_bottom -dummy BB}]
} -match glob -result {{*dummy ring's net T is a plate of the array*} {*dummy ring's net BB is a plate of the array*}}

test cmim-common-no-top {a common plate without a net is refused} -body {
    refusal {cmim::common cmim_common_no_top -top {}}
} -match glob -result {*common plate needs a net*}

test cmim-common-bottoms-garbled {bottoms that are no pairs of group and net are refused} -body {
    refusal {cmim::common cmim_common_garbled -bottoms {A}}
} -match glob -result {*bottoms must be pairs of a group letter and its bottom net*}

# A 1.145 um unit's plate is 2.345 um high, which holds four straps at 0.6 um and not five.
test cmim-common-straps-fit {four bottom nets beside a 1.145 um unit are drawn} -body {
    dict get [cmim::common cmim_common_four -unit 1.145 -pattern {ABCD DCBA} -bottoms {A BA B BB C BC D BD}] columns
} -result 6

test cmim-common-straps-over {five bottom nets beside a 1.145 um unit are refused and nothing is drawn} -body {
    list [refusal {cmim::common cmim_common_five -unit 1.145 -pattern {ABCDE EDCBA} -bottoms {A BA B BB C BC D BD E BE}}] \
        [cmim::nothing_drawn cmim_common_five]
} -match glob -result {{*5 straps at a 0.6 um pitch do not fit beside a plate 2.345 um high*} 1}

test cmim-common-small {a small common-plate array puts both groups on T, on one centroid, inside a ring of 12 dummies} -body {
    ardmesh::cmim_cell cmim_common_small [cmim::common cmim_common_small_array]
    set devices [cmim::devices cmim_common_small]
    set groups [cmim::groups $devices]
    list [lmap pair {{T BA} {T BB} {VSS VSS}} {llength [dict get $groups $pair]}] [dict size $groups] \
        [cmim::within_step [cmim::spread $groups {{T BA} {T BB}}]] [cmim::unpaired $devices]
} -result {{2 2 12} 3 1 {}}

# CENTROID LIMIT
proc cmim::unit_at {x top bottom} {
    return [dict create x $x y 0.0 w 5.0 l 5.0 top $top bottom $bottom]
}

test cmim-centroid-one-step {groups one grid step apart coincide, in both orders} -body {
    set pairs {{TA BA} {TB BB}}
    list \
        [cmim::within_step [cmim::spread [cmim::groups [list [cmim::unit_at 1.0 TA BA] [cmim::unit_at 1.005 TB BB]]] $pairs]] \
        [cmim::within_step [cmim::spread [cmim::groups [list [cmim::unit_at 1.005 TA BA] [cmim::unit_at 1.0 TB BB]]] $pairs]]
} -result {1 1}

test cmim-centroid-past-step {groups 7.5 nm apart do not coincide, in both orders} -body {
    set pairs {{TA BA} {TB BB}}
    list \
        [cmim::within_step [cmim::spread [cmim::groups [list [cmim::unit_at 1.0 TA BA] [cmim::unit_at 1.0075 TB BB]]] $pairs]] \
        [cmim::within_step [cmim::spread [cmim::groups [list [cmim::unit_at 1.0075 TA BA] [cmim::unit_at 1.0 TB BB]]] $pairs]]
} -result {0 0}

test cmim-centroid-missing-group {a group with no unit read back cannot be judged} -body {
    refusal {cmim::spread [cmim::groups [list [cmim::unit_at 1.0 TA BA]]] {{TA BA} {TB BB}}}
} -match glob -result {*no unit has the plates TB BB*}

proc cmim::unit_on {x bottom} {
    set top [expr {$bottom eq "VSS" ? "VSS" : "T"}]
    return [dict create x $x y 0.0 w 5.0 l 5.0 top $top bottom $bottom]
}

# Dummies at 0 and 30 um hold the centre at 17.5 um.
test cmim-unpaired-step {a unit one grid step off its mirror point passes and 7.5 nm off fails, in both orders} -body {
    set ends [list [cmim::unit_on 0.0 VSS] [cmim::unit_on 30.0 VSS]]
    list [cmim::unpaired [list {*}$ends [cmim::unit_on 10.0 BA] [cmim::unit_on 20.005 BA]]] \
        [cmim::unpaired [list {*}$ends [cmim::unit_on 20.005 BA] [cmim::unit_on 10.0 BA]]] \
        [llength [cmim::unpaired [list {*}$ends [cmim::unit_on 10.0 BA] [cmim::unit_on 20.0075 BA]]]] \
        [llength [cmim::unpaired [list {*}$ends [cmim::unit_on 20.0075 BA] [cmim::unit_on 10.0 BA]]]]
} -result {{} {} 2 2}

test cmim-unpaired-group {a mirror point held by another group fails} -body {
    cmim::unpaired [list [cmim::unit_on 0.0 VSS] [cmim::unit_on 30.0 VSS] [cmim::unit_on 10.0 BA] [cmim::unit_on 20.0 BB]]
} -result {{T BA 10.0 0.0} {T BB 20.0 0.0}}

test cmim-unpaired-dummies {a dummy needs no partner} -body {
    cmim::unpaired [list [cmim::unit_on 0.0 VSS] [cmim::unit_on 25.0 VSS] [cmim::unit_on 30.0 VSS] [cmim::unit_on 10.0 BA] [cmim::unit_on 20.0 BA]]
} -result {}

test cmim-unpaired-none {no unit at all cannot be judged} -body {
    refusal {cmim::unpaired {}}
} -match glob -result {*no unit to judge*}

test cmim-density-limit {a density of 0.40 passes and one just under it fails} -body {
    list [cmim::dense_enough 0.40] [cmim::dense_enough 0.401] [cmim::dense_enough 0.3999]
} -result {1 1 0}

test cmim-ext-no-scale {an extraction without its scale line is refused} -body {
    refusal {cmim::ext_devices broken {device csubckt cap_cmim 0 180 1 181 w=1000 l=1000 "None" "TA" 1000 0 "BA" 0 1,1}}
} -match glob -result {*no scale line*}

test cmim-ext-short-line {a device line without its bottom plate is refused} -body {
    refusal {cmim::ext_devices broken "scale 1000 1 0.5\ndevice csubckt cap_cmim 0 180 1 181 w=1000 l=1000 \"None\" \"TA\" 1000 0"}
} -match glob -result {*does not have w, l, top and bottom*}

test cmim-ext-other-device {a device that is no cap_cmim is refused} -body {
    refusal {cmim::ext_devices broken "scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 0 0 1 1 l=26 w=200 \"sub!\" \"g\" 52 0 \"a\" 200 0 \"b\" 200 0"}
} -match glob -result {*no cap_cmim*}

test cmim-ext-read {a device line is read in microns} -body {
    set device [lindex [cmim::ext_devices good "scale 1000 1 0.5\ndevice csubckt cap_cmim 0 180 1 181 w=400 l=1000 \"None\" \"TA\" 400 0 \"BA\" 0 1,1"] 0]
    lmap key {x y w l top bottom} {dict get $device $key}
} -result {0.0 0.9 2.0 5.0 TA BA}

# DRAWN CELLS
test cmim-cc-cap-units {cc_cap holds four 8.5 um units from NZ to OUT} -body {
    cmim::cell cc_cap
    set groups [cmim::groups [cmim::devices cc_cap]]
    list [dict keys $groups] [lsort -unique [lmap device [dict get $groups {NZ OUT}] {list [dict get $device w] [dict get $device l]}]] \
        [llength [dict get $groups {NZ OUT}]]
} -result {{{NZ OUT}} {{8.5 8.5}} 4}

test cmim-binary-units {cap_binary holds 2, 2, 4, 8 and 16 units on T and a ring of 28 dummies on VSS} -body {
    cmim::cell cap_binary
    set groups [cmim::groups [cmim::devices cap_binary]]
    list [lmap pair [list {*}[cmim::binary_pairs] {VSS VSS}] {
        expr {[dict exists $groups $pair] ? [llength [dict get $groups $pair]] : 0}
    }] [dict size $groups]
} -result {{2 2 4 8 16 28} 6}

test cmim-binary-centroids {the centroids of the five groups of cap_binary coincide within one grid step} -body {
    cmim::cell cap_binary
    cmim::within_step [cmim::spread [cmim::groups [cmim::devices cap_binary]] [cmim::binary_pairs]]
} -result 1

test cmim-binary-point-symmetric {every unit of cap_binary has a unit of its own group at its mirror point through the centre} -body {
    cmim::cell cap_binary
    cmim::unpaired [cmim::devices cap_binary]
} -result {}

# MIM of 60 units of 25 um^2 over the cell's 76.35 by 42.4 um
test cmim-binary-density {cap_binary holds MIM on at least 40 % of its bounding box} -body {
    cmim::cell cap_binary
    set density [cmim::density cap_binary]
    list [format %.3f $density] [cmim::dense_enough $density]
} -result {0.463 1}

test cmim-schematics {each schematic has one cap_cmim instance a unit, each with m=1} -body {
    lmap name {cc_cap cap_binary} {
        set channel [open [file join $root xschem $name.sch]]
        set text [read $channel]
        close $channel
        set instances [regexp -all -inline {C \{sg13g2_pr/cap_cmim.sym\}[^\}]*\}} $text]
        list [llength $instances] [llength [lsearch -all -regexp $instances {\nm=1\n}]]
    }
} -result {{4 4} {60 60}}

# MODEL PARAMETERS
test cmim-model-kit {the kit's typical cap_cmim has 1.5 fF per um^2 and 40 aF per um of edge} -body {
    set model [cmim::kit_model]
    list [dict get $model carea] [dict get $model cjsw]
} -result {1.5E-15 40E-18}

test cmim-model-no-carea {a corner library without cap_carea in cap_typ is refused} -body {
    refusal {cmim::model [file join $root tests cases cmim_corner_no_carea.lib] [file join $cmim::models capacitors_mod.lib]}
} -match glob -result {*gives no number for cap_carea*}

test cmim-model-garbled {a model card whose CJSW is no number is refused} -body {
    refusal {cmim::model [file join $cmim::models cornerCAP.lib] [file join $root tests cases cmim_model_garbled.lib]}
} -match glob -result {*gives no number for CJSW*}

test cmim-model-missing {a missing model library is refused} -body {
    refusal {cmim::model [file join $root tests cases cmim_nokit.lib] [file join $cmim::models capacitors_mod.lib]}
} -match glob -result {*cmim_nokit.lib is missing*}

# NETLIST READER
test cmim-netlist-read {units and wiring are read from an extracted netlist} -body {
    set netlist [cmim::netlist [cmim::file_text cmim_extracted_small.spice]]
    list [dict get $netlist units] [dict get $netlist wires]
} -result {{{NZ OUT} {{8.5 8.5} {8.5 8.5}}} {{NZ OUT} 6e-15 {NZ untied_substrate} 4.6e-15}}

test cmim-netlist-unparsed {a netlist with a line the reader does not know is refused} -body {
    refusal {cmim::netlist [cmim::file_text cmim_extracted_unparsed.spice]}
} -match glob -result {*cannot read 'L1 NZ OUT 1n'*}

test cmim-netlist-garbled {a unit whose width is no number is refused} -body {
    refusal {cmim::netlist [cmim::file_text cmim_extracted_garbled.spice]}
} -match glob -result {*'8.5q' is not a number*}

test cmim-netlist-empty {a netlist without a cap_cmim is refused} -body {
    refusal {cmim::netlist ".subckt cc_cap NZ OUT\n.ends cc_cap\n"}
} -match glob -result {*holds no cap_cmim*}

# CAPACITANCE LIMIT
test cmim-agree-limit {values 2.9 % off the hand value agree and 3.1 % off do not, above and below} -body {
    lmap ratio {1.029 0.971 1.031 0.969} {cmim::agrees [expr {$ratio * 100e-15}] 100e-15}
} -result {1 1 0 0}

test cmim-agree-no-hand {a hand value that is not positive is refused} -body {
    refusal {cmim::agrees 1e-15 0.0}
} -match glob -result {*not positive*}

test cmim-wrong-net {a D unit wired to E's plates is caught in both groups, and a doubled group too} -body {
    set model [cmim::kit_model]
    set netlist [cmim::netlist [cmim::file_text cmim_extracted_wrong_net.spice]]
    set unit [cmim::unit_farads $model 5.0 5.0]
    list [cmim::agrees [cmim::group_farads $netlist $model TD BD] [expr {4 * $unit}]] \
        [cmim::agrees [cmim::group_farads $netlist $model TE BE] [expr {8 * $unit}]] \
        [cmim::agrees [expr {2 * [cmim::group_farads $netlist $model TA BA]}] $unit]
} -result {0 0 0}

# EXTRACTED CAPACITANCE
# Hand values at the typical corner: a 5 um unit is 1.5 fF x 25 + 0.04 fF x 20 = 38.3 fF,
# and cc_cap 4 x (1.5 fF x 72.25 + 0.04 fF x 34) = 438.94 fF.
test cmim-cc-cap-farads {cc_cap from signoff extract is within 3 % of four 8.5 um units by hand} -body {
    set model [cmim::kit_model]
    set hand [expr {4 * ([dict get $model carea] * 8.5 * 8.5 + [dict get $model cjsw] * 2 * (8.5 + 8.5))}]
    set farads [cmim::group_farads [cmim::extracted cc_cap] $model NZ OUT]
    list [format %.2f [expr {$hand * 1e15}]] [cmim::agrees $farads $hand]
} -result {438.94 1}

test cmim-binary-farads {each group of cap_binary from signoff extract is within 3 % of its units by hand} -body {
    set model [cmim::kit_model]
    set unit [expr {[dict get $model carea] * 5.0 * 5.0 + [dict get $model cjsw] * 2 * (5.0 + 5.0)}]
    set netlist [cmim::extracted cap_binary]
    lmap pair [cmim::binary_pairs] count $cmim::binary_units {
        cmim::agrees [cmim::group_farads $netlist $model {*}$pair] [expr {$count * $unit}]
    }
} -result {1 1 1 1 1}

# WRONG UNIT
# The patch wires one D unit to E's strap in a copy of the library and moves that unit in
# the copy's schematic too, so that signoff extract matches it. The copy is built in its own
# Magic, apart from the cells this one has loaded.
test cmim-binary-wrong-unit {a cap_binary with one D unit on E's plates fails the capacitance test in D and E only} -setup {
    set copy [file join [pwd] cmim_wrong_unit]
    file delete -force $copy
    foreach folder {lib cells xschem tools signoff tests/cases} {
        file mkdir [file join $copy $folder]
    }
    file copy [file join $root lib ardmesh] [file join $copy lib ardmesh]
    file copy [file join $root cells cap_binary.tcl] [file join $copy cells]
    foreach name {cap_binary.tcl xschemrc} {
        file copy [file join $root xschem $name] [file join $copy xschem]
    }
    foreach name {cell.sh netlist.sh magic_run.tcl} {
        file copy [file join $root tools $name] [file join $copy tools]
    }
    file copy [file join $root signoff opamp.limits.toml] [file join $copy signoff]
    file copy [file join $root tests cases cmim_wrong_unit.toml] [file join $copy tests cases]
    set here [pwd]
} -body {
    exec patch -s -p1 -d $copy < [file join $root tests cases cap_binary_wrong_unit.patch]
    cd $copy
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env MAGIC_SCRIPT=cells/cap_binary.tcl magic -dnull -noconsole -rcfile $rc \
        [file join $copy tools magic_run.tcl] < /dev/null > [file join $copy magic.log] 2>@1
    exec tclsh [file join $copy xschem cap_binary.tcl]
    exec [file join $copy tools netlist.sh] cap_binary 2>@1
    exec signoff extract [file join tests cases cmim_wrong_unit.toml] cap_binary 2>@1
    set channel [open [file join $copy build extracted cap_binary.spice]]
    set netlist [cmim::netlist [read $channel]]
    close $channel
    set model [cmim::kit_model]
    set unit [cmim::unit_farads $model 5.0 5.0]
    lmap pair [cmim::binary_pairs] count $cmim::binary_units {
        cmim::agrees [cmim::group_farads $netlist $model {*}$pair] [expr {$count * $unit}]
    }
} -cleanup {
    cd $here
} -result {1 1 1 0 0}
