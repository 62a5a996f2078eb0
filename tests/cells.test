# The cell scripts write their views under the test folder here, apart from the build's.
proc cell_row {name} {
    namespace eval ::cell_script [list source [file join $::root cells $name.tcl]]
    return [device_groups [extracted_devices ${name}_row]]
}

test cells-mirror-n {mirror_n holds M8, M5 and M7 on one centroid, and five dummies} -body {
    set groups [cell_row mirror_n]
    list [centroids_agree $groups] [llength [dict get $groups dummy]] [dict size $groups] \
        [lsort [lmap {key devices} $groups {llength $devices}]]
} -result {1 5 4 {14 2 4 5}}

test cells-mirror-p {mirror_p holds M3 and M4 on one centroid, and two dummies} -body {
    set groups [cell_row mirror_p]
    list [centroids_agree $groups] [llength [dict get $groups dummy]] [dict size $groups]
} -result {1 2 3}

test cells-mirror-n-small {mirror_n_small at the shortest length keeps one centroid} -body {
    set groups [cell_row mirror_n_small]
    list [centroids_agree $groups] [llength [dict get $groups dummy]] [dict size $groups]
} -result {1 5 4}

test cells-mirror-p-long {mirror_p_long keeps one centroid} -body {
    set groups [cell_row mirror_p_long]
    list [centroids_agree $groups] [llength [dict get $groups dummy]] [dict size $groups]
} -result {1 2 3}
