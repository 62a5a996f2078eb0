lappend auto_path [file join [pwd] lib]
package require ardmesh

set pair [ardmesh::diff_pair pair_n_small_pair -type sg13_lv_nmos -w 1.0 -l 0.5 -fingers 4 \
    -drains {FB FA} -gates {INP INN} -source TAIL -rail VSS]
set cell [ardmesh::enclose pair_n_small $pair -ring ptap -net VSS]
ardmesh::write_cell pair_n_small
