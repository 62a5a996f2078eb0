namespace eval ardmesh {
    variable here [file dirname [file normalize [info script]]]
}

foreach part {rules check paint row mirror ring route pair cmim} {
    source [file join $ardmesh::here $part.tcl]
}

package provide ardmesh 0.1
