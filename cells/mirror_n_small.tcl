lappend auto_path [file join [pwd] lib]
package require ardmesh

set row [ardmesh::mirror_row mirror_n_small_row -type sg13_lv_nmos -w 1.0 -l 0.13 \
    -devices {{M8 2 IBIAS} {M5 4 TAIL} {M7 14 OUT}} -gate IBIAS -source VSS -rail VSS]
set cell [ardmesh::enclose mirror_n_small $row -ring ptap -net VSS]
ardmesh::write_cell mirror_n_small
