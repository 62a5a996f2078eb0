lappend auto_path [file join [pwd] lib]
package require ardmesh

set pair [ardmesh::diff_pair pair_n_pair -type sg13_lv_nmos -w 1.0 -l 1.0 -fingers 8 \
    -drains {FB FA} -gates {INP INN} -source TAIL -rail VSS]
set cell [ardmesh::enclose pair_n $pair -ring ptap -net VSS]
ardmesh::write_cell pair_n
