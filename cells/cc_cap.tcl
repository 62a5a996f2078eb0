lappend auto_path [file join [pwd] lib]
package require ardmesh

# The op-amp's schematic lists Cc as these four units, so that the kit's KLayout LVS matches them (design review, finding 19).
set array [ardmesh::cmim_array cc_cap_array -unit 8.5 -pattern {AA AA} -nets {A {top NZ bottom OUT}} -dummy none]
set cell [ardmesh::cmim_cell cc_cap $array]
ardmesh::write_cell cc_cap
