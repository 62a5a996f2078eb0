lappend auto_path [file join [pwd] lib]
package require ardmesh

set row [ardmesh::mirror_row mirror_p_long_row -type sg13_lv_pmos -w 4.0 -l 2.0 \
    -devices {{M3 4 N1} {M4 4 N2}} -gate N1 -source VDD -rail VDD]
set cell [ardmesh::enclose mirror_p_long $row -ring ntap -net VDD]
ardmesh::write_cell mirror_p_long
