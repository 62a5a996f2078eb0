package require Tcl 8.6

namespace eval rowplan {
    # Nets where a dummy's junction and gate would load the signal path (design review, finding 17)
    variable quiet {fa fb o1 ls g6}
}

proc rowplan::micron {text} {
    if {![regexp {^([0-9]*\.?[0-9]+)u$} $text -> value]} {
        error "rowplan: '$text' is not a size in microns"
    }
    return $value
}

proc rowplan::is_dummy {device} {
    lassign [lindex $device 2] drain gate source
    return [expr {$drain eq $source}]
}

# Size of one finger, for comparing the devices of a row
proc rowplan::finger {device} {
    lassign $device name kind nets width length fingers
    set each [expr {double([micron $width]) / $fingers}]
    return [list $kind [micron $length] [format %.4f $each]]
}

# Sum and count of positions, one item for each position
proc rowplan::centroid {positions} {
    return [list [tcl::mathop::+ 0 {*}$positions] [llength $positions]]
}

proc rowplan::same_centroid {first second} {
    lassign $first sum count
    lassign $second other_sum other_count
    return [expr {$sum * $other_count == $other_sum * $count}]
}

# PROBLEMS
# Every problem of a row plan against the device list, in the order of the plan
proc rowplan::problems {devices rows} {
    variable quiet
    set problems {}
    set by_name {}
    foreach device $devices {
        dict set by_name [lindex $device 0] $device
    }
    set placed {}

    foreach row $rows {
        lassign $row row_name letters patterns dummies
        set members {}

        # Letters and dummies
        foreach {letter name} $letters {
            if {$letter eq "D" || ![regexp {^[A-Z]$} $letter]} {
                lappend problems "$row_name: '$letter' is no device letter"
                continue
            }
            if {![dict exists $by_name $name]} {
                lappend problems "$row_name: $name is not in the device list"
                continue
            }
            dict set members $letter $name
        }
        foreach name $dummies {
            if {![dict exists $by_name $name]} {
                lappend problems "$row_name: dummy $name is not in the device list"
            } elseif {![is_dummy [dict get $by_name $name]]} {
                lappend problems "$row_name: $name is listed as a dummy but its drain and source differ"
            }
        }
        foreach name [concat [dict values $members] $dummies] {
            if {[dict exists $placed $name]} {
                lappend problems "$row_name: $name is also in row [dict get $placed $name]"
            }
            dict set placed $name $row_name
        }

        # Finger counts and runs
        set counts {}
        set positions {}
        set depths {}
        set dummy_count 0
        set depth 0
        foreach pattern $patterns {
            foreach {run letter} [regexp -all -inline {([A-Z])\1*} $pattern] {
                if {$letter ne "D" && ![dict exists $members $letter]} {
                    lappend problems "$row_name: pattern $pattern has letter $letter of no device"
                } elseif {$letter ne "D" && [string length $run] % 2} {
                    lappend problems "$row_name: pattern $pattern has a run of [string length $run] fingers of $letter, which would end on a drain"
                }
            }
            set index 0
            foreach letter [split $pattern ""] {
                if {$letter eq "D"} {
                    incr dummy_count
                } else {
                    dict incr counts $letter
                    dict lappend positions $letter $index
                    dict lappend depths $letter $depth
                }
                incr index
            }
            incr depth
        }
        if {$dummy_count != [llength $dummies]} {
            lappend problems "$row_name: the patterns hold $dummy_count dummy fingers and the row lists [llength $dummies] dummies"
        }
        dict for {letter name} $members {
            set fingers [lindex [dict get $by_name $name] 5]
            set drawn [expr {[dict exists $counts $letter] ? [dict get $counts $letter] : 0}]
            if {$drawn != $fingers} {
                lappend problems "$row_name: $name has $fingers fingers and the patterns draw $drawn"
            }
        }

        # One kind, length and finger width
        set sizes {}
        foreach name [concat [dict values $members] $dummies] {
            if {[dict exists $by_name $name] && ![dict exists $sizes [finger [dict get $by_name $name]]]} {
                dict set sizes [finger [dict get $by_name $name]] $name
            }
        }
        if {[dict size $sizes] > 1} {
            lappend problems "$row_name: its fingers are not all of one kind, length and width ([join [dict values $sizes] {, }])"
        }

        # Source and rails
        set sources [lsort -unique [lmap name [dict values $members] {lindex [dict get $by_name $name] 2 2}]]
        if {[llength $sources] > 1} {
            lappend problems "$row_name: its devices do not share one source net ([join $sources {, }])"
        }
        foreach name $dummies {
            if {![dict exists $by_name $name]} {
                continue
            }
            lassign [dict get $by_name $name] - kind nets
            lassign $nets drain gate source body
            set rail [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
            if {[llength $sources] == 1 && $source ne [lindex $sources 0]} {
                lappend problems "$row_name: dummy $name sits on $source, not on the row's source [lindex $sources 0]"
            }
            if {$gate ne $rail || $body ne $rail} {
                lappend problems "$row_name: dummy $name has its gate or body off the $rail rail"
            }
            foreach net [lsort -unique $nets] {
                if {$net in $quiet} {
                    lappend problems "$row_name: dummy $name sits on $net"
                }
            }
        }

        # Centroids in x and, for two rows, in y
        set reference ""
        dict for {letter name} $members {
            if {![dict exists $positions $letter]} {
                continue
            }
            set here [list [centroid [dict get $positions $letter]] [centroid [dict get $depths $letter]]]
            if {$reference eq ""} {
                set reference [list $letter $here]
            } elseif {![same_centroid [lindex $here 0] [lindex $reference 1 0]] || ![same_centroid [lindex $here 1] [lindex $reference 1 1]]} {
                lappend problems "$row_name: [dict get $members $letter] is off the centroid of [dict get $members [lindex $reference 0]]"
            }
        }
    }

    # Devices in no row, and odd counts
    foreach device $devices {
        set name [lindex $device 0]
        if {![dict exists $placed $name]} {
            lappend problems "$name is in no row"
        }
        if {![is_dummy $device] && [lindex $device 5] % 2} {
            lappend problems "$name has an odd finger count, [lindex $device 5]"
        }
    }
    set unique {}
    foreach problem $problems {
        if {$problem ni $unique} {
            lappend unique $problem
        }
    }
    return $unique
}
