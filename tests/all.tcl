package require tcltest
namespace import tcltest::cleanupTests tcltest::makeFile

set root [file normalize [pwd]]
lappend auto_path [file join $root lib]
package require ardmesh
source [file join $root tests layout.tcl]

tcltest::configure -verbose {body error} -testdir [file join $root tests]
file mkdir [file join $root build test]
cd [file join $root build test]

# CASE RECORD
set failed_cases {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_cases $name
    }
}

# RUN
foreach file [lsort [glob [file join $root tests *.test]]] {
    source $file
}

# LISTED MISSES
set listed {}
set pending [open [file join $root signoff pending]]
foreach line [split [read $pending] "\n"] {
    if {[regexp {^tests:(\S+)} $line -> name] && $name ne "*"} {
        lappend listed $name
    }
}
close $pending

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unlisted {}
foreach name $failed_cases {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
set stale {}
foreach name $listed {
    if {$name ni $failed_cases} {
        lappend stale $name
    }
}
foreach name $failed_cases {
    puts "miss: $name[expr {$name in $listed ? { (listed on signoff/pending)} : {}}]"
}
foreach name $stale {
    puts "stale: tests:$name is listed on signoff/pending but did not fail, remove the row"
}
puts "$passed passed, $failed failed"
if {$unlisted ne "" || $stale ne "" || $passed + $failed == 0} {
    exit 1
}
