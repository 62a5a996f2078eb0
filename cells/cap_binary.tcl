lappend auto_path [file join [pwd] lib]
package require ardmesh

# Groups of 1, 1, 2, 4 and 8 units of 5 um. C, D and E share the centre. A and B, one unit
# each, cannot share any point, so they sit on the diagonal through the centre, point-symmetric about it.
set array [ardmesh::cmim_array cap_binary_array -unit 5.0 -pattern {EDDE EACE ECBE EDDE} \
    -nets {A {top TA bottom BA} B {top TB bottom BB} C {top TC bottom BC} D {top TD bottom BD} E {top TE bottom BE}} \
    -dummy VSS]
set cell [ardmesh::cmim_cell cap_binary $array]
ardmesh::write_cell cap_binary
