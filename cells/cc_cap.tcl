lappend auto_path [file join [pwd] lib]
package require ardmesh

# Cc is one 17 um square in the schematic of the op-amp. Four 8.5 um units keep its area.
set array [ardmesh::cmim_array cc_cap_array -unit 8.5 -pattern {AA AA} -nets {A {top NZ bottom OUT}} -dummy none]
set cell [ardmesh::cmim_cell cc_cap $array]
ardmesh::write_cell cc_cap
