proc mirror {cell devices args} {
    set settings [dict merge {-type sg13_lv_nmos -w 1.0 -l 0.3 -gate G -source S -rail S} $args]
    return [ardmesh::mirror_row $cell {*}$settings -devices $devices]
}

proc spread_within_grid {cell} {
    return [centroids_agree [device_groups [extracted_devices $cell]]]
}

# CENTROIDS
test mirror-opamp-nmos {2 : 4 : 14 has one centroid} -body {
    mirror mirror_2_4_14 {{M8 2 D8} {M5 4 D5} {M7 14 D7}}
    spread_within_grid mirror_2_4_14
} -result 1

test mirror-opamp-nmos-reversed {14 : 4 : 2 has one centroid} -body {
    mirror mirror_14_4_2 {{M7 14 D7} {M5 4 D5} {M8 2 D8}}
    spread_within_grid mirror_14_4_2
} -result 1

test mirror-opamp-pmos {4 : 4 PMOS has one centroid} -body {
    mirror mirror_4_4 {{M3 4 N1} {M4 4 N2}} -type sg13_lv_pmos -l 1.0 -gate N1 -source VDD -rail VDD
    spread_within_grid mirror_4_4
} -result 1

test mirror-symmetric {4 : 8 : 2 is mirror-symmetric with no inner dummy} -body {
    set row [mirror mirror_4_8_2 {{A 4 DA} {B 8 DB} {C 2 DC}}]
    list [dict get $row inner_dummies] [spread_within_grid mirror_4_8_2] \
        [string equal [dict get $row pattern] [string reverse [dict get $row pattern]]]
} -result {0 1 1}

# ROW ENDS
test mirror-ends {the end fingers are dummies and the outer diffusion is the source} -body {
    mirror mirror_ends {{M8 2 D8} {M5 4 D5} {M7 14 D7}}
    set devices [ordered_by_x [extracted_devices mirror_ends]]
    set first [dict get [lindex $devices 0] ends]
    set last [dict get [lindex $devices end] ends]
    set sources {}
    foreach device $devices {
        set ends [dict get $device ends]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            lappend sources [lsearch -inline -all -not -regexp $ends {^$}]
        }
    }
    set common [lindex $first 0]
    set every [expr {[llength [lsearch -all $sources *$common*]] == [llength $sources]}]
    list [expr {[lindex $first 0] eq [lindex $first 1]}] [expr {[lindex $last 0] eq [lindex $last 1]}] \
        [expr {[lindex $last 0] eq $common}] $every
} -result {1 1 1 1}

# REFUSALS
test mirror-odd-ratio {1 : 2 : 7 fingers is refused} -body {
    list [refusal {mirror mirror_1_2_7 {{M8 1 D8} {M5 2 D5} {M7 7 D7}}}] [drawn mirror_1_2_7]
} -match glob -result {{*M8 has an odd finger count (1)*} 0}

test mirror-no-centroid {2 : 2 cannot share a centroid in one row and is refused} -body {
    list [refusal {mirror mirror_2_2 {{M3 2 N1} {M4 2 N2}}}] [drawn mirror_2_2]
} -match glob -result {{*ratio 2:2 cannot sit on a common centroid*} 0}

test mirror-garbled {a device without its drain is refused} -body {
    refusal {mirror mirror_garbled {{M8 2} {M5 4 D5}}}
} -match glob -result {*must be name, fingers and drain net*}

test mirror-unknown-type {an unknown device type is refused} -body {
    list [refusal {mirror mirror_nokit {{M8 2 D8} {M5 4 D5}} -type nokit_nmos}] [drawn mirror_nokit]
} -match glob -result {{*device type 'nokit_nmos' is unknown*} 0}
