lappend auto_path [file join [pwd] lib]
package require ardmesh

# Groups of 2, 2, 4, 8 and 16 units of 5 um on one top plate T, each unit paired with one
# point-symmetric about the centre, so that all five centroids fall on it. E takes the even squares.
set array [ardmesh::cmim_common cap_binary_array -unit 5.0 -pattern {EDECEDED DEBEAECE ECEAEBED DEDECEDE} \
    -top T -bottoms {A BA B BB C BC D BD E BE} -dummy VSS]
set cell [ardmesh::cmim_cell cap_binary $array]
ardmesh::write_cell cap_binary
