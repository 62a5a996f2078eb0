source [file join [file dirname [info script]] allowance.tcl]

if {$argc != 1 || ![file isfile [lindex $argv 0]]} {
    puts stderr "usage: tclsh study/parasitics/nodes.tcl NETLIST"
    exit 2
}
set channel [open [lindex $argv 0]]
set text [read $channel]
close $channel
if {[catch {allowance::inner $text $allowance::cell} nodes]} {
    puts stderr $nodes
    exit 2
}
puts [join $nodes \n]
