set pair_nets {A {d N1 g INP s TAIL} B {d N2 g INN s TAIL}}

proc pair_row {cell args} {
    set settings [dict merge {-type sg13_lv_nmos -pattern DAABBAAD -w 1.0 -l 0.13 -rail VSS} $args]
    return [ardmesh::device_row $cell {*}$settings -nets $::pair_nets]
}

# SIZES
test row-length-minimum {0.13 um length is drawn} -body {
    dict get [pair_row row_l130 -l 0.13] l
} -result 0.13

test row-length-under {0.125 um length is refused and nothing is drawn} -body {
    list [refusal {pair_row row_l125 -l 0.125}] [drawn row_l125]
} -match glob -result {{*l = 0.125 um*Gat.a*} 0}

test row-width-on-grid {a width on the 5 nm grid is drawn} -body {
    dict get [pair_row row_w1005 -w 1.005] w
} -result 1.005

test row-width-off-grid {a width 2.5 nm off the grid is refused} -body {
    list [refusal {pair_row row_w10025 -w 1.0025}] [drawn row_w10025]
} -match glob -result {{*w = 1.0025 um is off the 0.005 um grid*} 0}

test row-width-under {a width under a contacted finger is refused} -body {
    list [refusal {pair_row row_w295 -w 0.295}] [drawn row_w295]
} -match glob -result {{*w = 0.295 um is under the minimum 0.3 um (Cnt.a + 2 Cnt.c*} 0}

test row-width-garbled {a width that is no number is refused} -body {
    list [refusal {pair_row row_wabc -w 1.0u}] [drawn row_wabc]
} -match glob -result {{*w = '1.0u' is not a number*} 0}

# PATTERNS
test row-unknown-type {an unknown device type is refused} -body {
    list [refusal {pair_row row_nokit -type nokit_nmos}] [drawn row_nokit]
} -match glob -result {{*device type 'nokit_nmos' is unknown*} 0}

test row-odd-run {a run of three fingers would end on a drain and is refused} -body {
    list [refusal {pair_row row_odd -pattern DAAABBAD}] [drawn row_odd]
} -match glob -result {{*device A has a run of 3 fingers*} 0}

test row-single-fingers {ABBA in single fingers puts drains at the row ends and is refused} -body {
    refusal {pair_row row_abba -pattern DABBAD}
} -match glob -result {*run of 1 fingers*}

test row-no-end-dummy {a row that does not end on a dummy is refused} -body {
    refusal {pair_row row_nodummy -pattern AABBAA}
} -match glob -result {*must start and end on a dummy*}

test row-missing-net {a device with no source net is refused} -body {
    refusal {ardmesh::device_row row_nosource -type sg13_lv_nmos -pattern DAAD -w 1.0 -l 0.13 -nets {A {d N1 g INP}} -rail VSS}
} -match glob -result {*device A has no s net*}

test row-missing-option {a call without its pattern is refused} -body {
    refusal {ardmesh::device_row row_nopattern -type sg13_lv_nmos -w 1.0 -l 0.13 -nets $::pair_nets -rail VSS}
} -match glob -result {*needs -pattern*}

test row-source-clash {devices that meet on different sources are refused} -body {
    refusal {ardmesh::device_row row_clash -type sg13_lv_nmos -pattern DAABBD -w 1.0 -l 0.13 -nets {A {d N1 g G s S1} B {d N2 g G s S2}} -rail VSS}
} -match glob -result {*strip 3 is both S1 and S2*}

# DRAWN ROW
test row-ends {the end fingers are dummies on the tail, and the pair's ends are the tail} -body {
    pair_row row_ends
    set devices [ordered_by_x [extracted_devices row_ends]]
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set groups [device_groups $devices]
    set tail {}
    dict for {key group} $groups {
        if {$key ne "dummy"} {
            lappend tail {*}[dict get [lindex $group 0] ends]
        }
    }
    set shared [lsort -unique [lmap net $tail {expr {[llength [lsearch -all -exact $tail $net]] == 2 ? $net : [continue]}}]]
    list [llength $devices] [lindex [dict get $first ends] 0] [lindex [dict get $last ends] 0] $shared \
        [expr {[lindex [dict get $first ends] 0] eq [lindex [dict get $first ends] 1]}]
} -match glob -result {8 * * * 1}

test row-pair-centroid {the pair ABBA in units of two has one centroid} -body {
    pair_row row_centroid -w 2.0 -l 0.5
    centroids_agree [device_groups [extracted_devices row_centroid]]
} -result 1
