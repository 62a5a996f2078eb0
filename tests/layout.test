proc finger {x gate ends} {
    return [dict create model sg13_lv_nmos x $x y 0.0 l 0.13 w 1.0 gate $gate ends $ends]
}

# CENTROID LIMIT
test centroid-one-step {centroids one grid step apart agree, in both orders} -body {
    list \
        [centroids_agree [device_groups [list [finger 1.0 G {S A}] [finger 1.005 G {S B}]]]] \
        [centroids_agree [device_groups [list [finger 1.005 G {S B}] [finger 1.0 G {S A}]]]]
} -result {1 1}

test centroid-past-step {centroids 7.5 nm apart do not agree, in both orders} -body {
    list \
        [centroids_agree [device_groups [list [finger 1.0 G {S A}] [finger 1.0075 G {S B}]]]] \
        [centroids_agree [device_groups [list [finger 1.0075 G {S B}] [finger 1.0 G {S A}]]]]
} -result {0 0}

test centroid-plain-row {a plain AABB row is off its common centroid} -body {
    ardmesh::device_row row_plain -type sg13_lv_nmos -pattern DAABBD -w 1.0 -l 0.13 \
        -nets {A {d N1 g G s S} B {d N2 g G s S}} -rail S
    centroids_agree [device_groups [extracted_devices row_plain]]
} -result 0

test centroid-dummies-only {a row read back with one matched device cannot be judged} -body {
    refusal {centroids_agree [device_groups [list [finger 0.0 G {S A}] [finger 1.0 S {S S}]]]}
} -match glob -result {*fewer than two matched devices*}

# EXTRACTION READER
test ext-no-scale {an extraction without its scale line is refused} -body {
    refusal {ext_devices broken {device msubckt sg13_lv_nmos 0 0 1 1 l=26 w=200 "sub!" "g" 52 0 "a" 200 0 "b" 200 0}}
} -match glob -result {*no scale line*}

test ext-short-line {a device line without its drain is refused} -body {
    refusal {ext_devices broken "scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 0 0 1 1 l=26 w=200 \"sub!\" \"g\" 52 0 \"a\" 200 0"}
} -match glob -result {*does not have gate, source and drain*}

test ext-empty {an extraction with no device is refused} -body {
    refusal {ext_devices broken "scale 1000 1 0.5\n"}
} -match glob -result {*holds no device*}

test ext-read {a device line is read in microns} -body {
    set device [lindex [ext_devices good "scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 782 0 783 1 l=26 w=200 \"sub!\" \"g\" 52 0 \"a\" 200 0 \"b\" 200 0"] 0]
    list [dict get $device x] [dict get $device l] [dict get $device w] [dict get $device ends]
} -result {3.91 0.13 1.0 {a b}}
