package require Tcl 8.6

namespace eval allowance {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]
    variable config study/crossings/crossings.toml
    variable conditions {typical slow fast slow_cold fast_hot_low slow_fast_passives fast_slow_passives}
    variable cell opamp
    variable usage "usage: tclsh study/parasitics/allowance.tcl ALLOWANCE BENCH CONDITION ?--netlist FILE? ?--name RUN? ?signoff sim options?"
}

# VALUES
# A capacitance in farads, from a plain number or one with an ngspice scale letter
proc allowance::farads {text where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {![regexp -nocase {^([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?([fpnu]?)$} $text -> mantissa exponent scale]} {
        error "allowance: $where: '$text' is not a capacitance"
    }
    set value [expr {double("$mantissa$exponent")}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    if {$value <= 0 || $value > 1e-12} {
        error "allowance: $where: $text is outside 0 to 1 pF"
    }
    return $value
}

# ALLOWANCE FILE
# One node and its capacitance to VSS a line, with # for comments
proc allowance::read_file {path} {
    if {![file isfile $path]} {
        error "allowance: no allowance file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set entries {}
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "allowance: line $count of $path is not a node and a capacitance: $line"
        }
        lassign $fields node value
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $node]} {
            error "allowance: line $count of $path: '$node' is not a node name"
        }
        set key [string tolower $node]
        if {[dict exists $entries $key]} {
            error "allowance: line $count of $path: $node is listed twice"
        }
        dict set entries $key [list $node $value [farads $value "line $count of $path"]]
    }
    if {![dict size $entries]} {
        error "allowance: $path lists no node"
    }
    return [dict values $entries]
}

# NETLIST
# The lines of one subcircuit with continuations joined
proc allowance::subcircuit {text cell} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set lines {}
    foreach line $joined {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set inside 1
            lappend lines $line
        } elseif {$inside && $first eq ".ends"} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "allowance: the netlist holds no complete subcircuit $cell"
}

# Every node of the subcircuit, its ports and each device's terminals, in lower case
proc allowance::nodes {lines} {
    set terminals {m 4 r 2 c 2}
    set nodes {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set names [lrange $fields 2 end]
        } elseif {[dict exists $terminals [string index $first 0]]} {
            set names [lrange $fields 1 [dict get $terminals [string index $first 0]]]
        } elseif {[string index $first 0] eq "x"} {
            # Nodes up to the subcircuit's name, the last field before the parameters
            set last [lsearch -glob [lrange $fields 1 end] *=*]
            set names [lrange $fields 1 [expr {$last < 0 ? [llength $fields] - 2 : $last - 1}]]
        } else {
            error "allowance: the netlist line '$line' is of a kind this script does not read"
        }
        foreach name $names {
            dict set nodes [string tolower $name] 1
        }
    }
    return [dict keys $nodes]
}

# Inner nodes, those that are no port
proc allowance::inner {text cell} {
    set lines [subcircuit $text $cell]
    set ports [lmap name [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] {string tolower $name}]
    return [lsort [lmap node [nodes $lines] {expr {$node in $ports ? [continue] : $node}}]]
}

# The netlist with one capacitor to VSS for each entry, before the subcircuit's end
proc allowance::netlist {text cell entries source} {
    set known [nodes [subcircuit $text $cell]]
    set added [list "* Wiring allowance from $source, for study only"]
    foreach entry $entries {
        lassign $entry node value
        if {[string tolower $node] ni $known} {
            error "allowance: node $node of $source is not in $cell"
        }
        lappend added "Callowance_$node $node VSS $value"
    }
    set out {}
    set inside 0
    set done 0
    foreach line [split $text \n] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex [regexp -all -inline {\S+} $line] 1] $cell]
        } elseif {$inside && $first eq ".ends"} {
            lappend out {*}$added
            set inside 0
            set done 1
        }
        lappend out $line
    }
    if {!$done} {
        error "allowance: the netlist holds no complete subcircuit $cell"
    }
    return [join $out \n]
}

# RUN
proc allowance::main {arguments} {
    variable root
    variable config
    variable conditions
    variable cell
    variable usage
    if {[llength $arguments] < 3} {
        error $usage
    }
    lassign $arguments file bench condition
    set rest [lrange $arguments 3 end]
    if {$condition ni $conditions} {
        error "allowance: $condition is not one of the conditions $conditions"
    }
    set source [file join $root build netlist opamp.spice]
    set name ${bench}_$condition
    set pass {}
    while {[llength $rest]} {
        set rest [lassign $rest option]
        if {$option in {--netlist --name}} {
            if {![llength $rest]} {
                error "allowance: $option needs a value"
            }
            set rest [lassign $rest value]
            if {$option eq "--netlist"} {
                set source [file normalize $value]
            } else {
                set name $value
            }
        } else {
            lappend pass $option
        }
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "allowance: '$name' is no run name"
    }
    set entries [read_file $file]
    if {![file isfile $source]} {
        error "allowance: no netlist $source"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel

    # Netlist copy
    set out [file join $root build allowance $name]
    file delete -force $out
    file mkdir $out
    set copy [file join $out opamp.spice]
    set channel [open $copy w]
    puts $channel [netlist $text $cell $entries $file]
    close $channel

    # Bench through signoff
    cd $root
    set command [list signoff sim $config $bench --schematic --corner $condition \
        -D opamp_netlist=[file join build allowance $name opamp.spice] \
        --out [file join build allowance $name signoff] {*}$pass]
    puts "allowance: [join $command]"
    set status [catch {exec {*}$command >@ stdout 2>@ stderr} message options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            return [lindex [dict get $options -errorcode] 2]
        }
        error "allowance: signoff sim did not run: $message"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {allowance::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
