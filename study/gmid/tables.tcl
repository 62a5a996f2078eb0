package require Tcl 8.6

namespace eval tables {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {mos_tt mos_ss mos_ff}
    variable temperatures {-40 27 125}
    variable lengths {0.13 0.2 0.3 0.5 0.7 1 1.5 2 4}
    variable drain_lengths {0.13 0.2 0.3 0.5 0.7 1}
    variable targets {16 20}
    variable drain_temperature 125
    variable width 10
    variable fingers 1
    variable quantities {ids gm gds cgg cgsol cgdol vth}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable most_jobs 3

    # The vgs at a target gm/Id comes from the 10 mV rows, so the drain sweep meets the
    # target only to within this share, and a larger miss stops the run.
    variable target_tolerance 0.01

    variable gate_columns {l_um vgs gm_id id_per_w gds_per_w gm_gds ft_hz cgg_per_w vth}
    variable drain_columns {l_um gm_id_target vgs vds id_per_w gm_id gds_per_w gm_gds}
}

# DECKS
proc tables::sign {device} {
    return [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
}

proc tables::vectors {device count} {
    variable quantities
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach quantity $quantities {
            lappend names "@n.x$index.n$device\[$quantity\]"
        }
    }
    return $names
}

proc tables::instance {device index gate length} {
    variable width
    variable fingers
    return "x$index drain $gate 0 0 $device w=${width}u l=${length}u ng=$fingers"
}

proc tables::control {device count sweep} {
    set names [vectors $device $count]
    return [join [list .control "save $names" $sweep "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7" "wrdata sweep.txt $names" .endc .end] "\n"]
}

proc tables::gate_deck {device corner temperature} {
    variable lengths
    set sign [sign $device]
    set lines [list "gm/Id sweep of $device at $corner, $temperature C" "" \
        ".lib cornerMOSlv.lib $corner" ".temp $temperature" "" \
        "vdrain drain 0 [expr {0.6 * $sign}]" "vgate gate 0 0"]
    set index 0
    foreach length $lengths {
        lappend lines [instance $device [incr index] gate $length]
    }
    lappend lines "" [control $device $index "dc vgate 0 [expr {1.2 * $sign}] [expr {0.01 * $sign}]"]
    return "[join $lines \n]\n"
}

proc tables::drain_deck {device corner temperature biases} {
    set sign [sign $device]
    set lines [list "gds sweep of $device at $corner, $temperature C" "" \
        ".lib cornerMOSlv.lib $corner" ".temp $temperature" "" "vdrain drain 0 0"]
    set index 0
    foreach bias $biases {
        lassign $bias length target vgs
        incr index
        lappend lines "vgate$index gate$index 0 [format %.6f [expr {$vgs * $sign}]]" \
            [instance $device $index gate$index $length]
    }
    lappend lines "" [control $device $index "dc vdrain [expr {0.02 * $sign}] [expr {0.6 * $sign}] [expr {0.01 * $sign}]"]
    return "[join $lines \n]\n"
}

# RUN FOLDERS
proc tables::prepare {run name text} {
    set folder [file join $run $name]
    file mkdir $folder
    file delete -force [file join $folder sweep.txt] [file join $folder ngspice.log]
    set source [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $source]
    close $source
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel "$init\nset num_threads=1\n"
    close $channel
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc tables::check_tools {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "tables: PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "tables: the kit's $init is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        error "tables: ngspice is not on the PATH"
    }
}

# PARALLEL RUNS
# Each child starts in its own folder, since ngspice reads .spiceinit from the working folder.
proc tables::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1] r]
    } finally {
        cd $here
    }
    set log [open [file join $folder ngspice.log] w]
    fconfigure $channel -blocking 0
    dict set running $channel [list $folder $log]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc tables::collect {channel} {
    variable running
    variable failures
    variable finished
    lassign [dict get $running $channel] folder log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set deck [file tail $folder]
    if {[catch {close $channel} message]} {
        lappend failures "$deck: ngspice failed ($message), see [file join $folder ngspice.log]"
    } elseif {[catch {check_log $folder} message]} {
        lappend failures $message
    }
    dict unset running $channel
    incr finished
}

proc tables::run_decks {folders jobs} {
    variable running {}
    variable failures {}
    variable finished 0
    set queue $folders
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait [namespace current]::finished
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# OUTPUT CHECKS
proc tables::check_log {folder} {
    set deck [file tail $folder]
    set path [file join $folder ngspice.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|abort|singular|too small|converge|not found|no such|unknown|cannot|can't} $line]} {
            error "$deck: ngspice reported '[string trim $line]', see $path"
        }
    }
}

proc tables::read_sweep {folder names points} {
    variable number
    set deck [file tail $folder]
    set path [file join $folder sweep.txt]
    if {![file exists $path]} {
        error "$deck: ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list v-sweep {*}$names]} {
        error "$deck: $path does not start with the saved vectors: [string range $header 0 80]"
    }
    set rows {}
    set count 0
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} {
            error "$deck: line [expr {$count + 1}] of $path has [llength $fields] fields, not [expr {[llength $names] + 1}]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$deck: line [expr {$count + 1}] of $path holds '$field', which is not a number"
            }
        }
        lappend rows $fields
    }
    if {$count != $points} {
        error "$deck: $path holds $count points, not $points"
    }
    return $rows
}

proc tables::check_grid {deck rows start step} {
    set index 0
    foreach row $rows {
        set expected [expr {$start + $index * $step}]
        if {abs(abs([lindex $row 0]) - $expected) > 1e-6} {
            error "$deck: point [expr {$index + 1}] sits at [lindex $row 0] V, not $expected V"
        }
        incr index
    }
}

# TABLE ROWS
# The PSP model reports ids, gm, gds and the capacitances of the PMOS as positive numbers. Its
# cgg leaves out the overlap capacitances cgsol and cgdol, which Cgg here adds back.
proc tables::gate_rows {deck sweep} {
    variable lengths
    variable quantities
    variable width
    set size [llength $quantities]
    set rows {}
    foreach length $lengths offset [lsearch -all $lengths *] {
        set points {}
        foreach point $sweep {
            set vgs [expr {abs([lindex $point 0])}]
            set values [lrange $point [expr {1 + $offset * $size}] [expr {$offset * $size + $size}]]
            lassign $values id gm gds cgg cgsol cgdol vth
            set total [expr {$cgg + $cgsol + $cgdol}]
            if {$id <= 0 || $gds <= 0 || $total <= 0} {
                error "$deck: L $length um at Vgs $vgs V has Id $id A, gds $gds S and Cgg $total F"
            }
            lappend points [list $length $vgs [expr {$gm / $id}] [expr {$id / $width}] \
                [expr {$gds / $width}] [expr {$gm / $gds}] \
                [expr {$gm / (2 * acos(-1) * $total)}] [expr {$total / $width}] $vth]
        }
        check_gm $deck $length $points
        lappend rows {*}$points
    }
    return $rows
}

# Near Vgs 0 at -40 C the currents are below a picoampere and the model's gm turns negative.
# Those rows stay in the table as the model gives them, below the gm/Id peak, where no
# lookup reaches. From the peak up, gm must be positive.
proc tables::check_gm {deck length points} {
    for {set index [falling_start $points]} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 2] <= 0} {
            error "$deck: L $length um at Vgs [lindex $points $index 1] V has gm/Id [lindex $points $index 2] above the gm/Id peak"
        }
    }
}

# The falling side is found from the top of the sweep down, as in gmid.tcl.
proc tables::falling_start {points} {
    set start [expr {[llength $points] - 1}]
    while {$start > 0 && [lindex $points $start-1 2] >= [lindex $points $start 2]} {
        incr start -1
    }
    return $start
}

# The target is met on the falling side of the gm/Id peak, above weak inversion. The caller
# has checked that the target is not above the peak.
proc tables::target_vgs {deck points target} {
    set length [lindex $points 0 0]
    for {set index [falling_start $points]} {$index < [llength $points] - 1} {incr index} {
        set high [lindex $points $index 2]
        set low [lindex $points $index+1 2]
        if {$target >= $low} {
            set share [expr {$high == $low ? 0.0 : double($high - $target) / ($high - $low)}]
            set vgs [lindex $points $index 1]
            return [expr {$vgs + $share * ([lindex $points $index+1 1] - $vgs)}]
        }
    }
    error "$deck: gm/Id $target is below the sweep at L $length um"
}

proc tables::drain_rows {deck sweep biases} {
    variable quantities
    variable target_tolerance
    variable width
    set size [llength $quantities]
    set rows {}
    foreach bias $biases offset [lsearch -all $biases *] {
        lassign $bias length target vgs
        foreach point $sweep {
            set vds [expr {abs([lindex $point 0])}]
            set values [lrange $point [expr {1 + $offset * $size}] [expr {$offset * $size + $size}]]
            lassign $values id gm gds
            if {$id <= 0 || $gm <= 0 || $gds <= 0} {
                error "$deck: L $length um at Vgs $vgs V and Vds $vds V has Id $id A, gm $gm S and gds $gds S"
            }
            lappend rows [list $length $target $vgs $vds [expr {$id / $width}] [expr {$gm / $id}] \
                [expr {$gds / $width}] [expr {$gm / $gds}]]
        }

        # Target check at 0.6 V
        set ratio [lindex $rows end 5]
        if {abs($ratio / $target - 1) > $target_tolerance} {
            error "$deck: L $length um at Vgs $vgs V gives gm/Id $ratio at 0.6 V, not $target"
        }
    }
    return $rows
}

# TABLES
proc tables::write_table {path corner temperature columns rows} {
    set channel [open $path.new w]
    puts $channel "# generated by study/gmid/tables.tcl from cornerMOSlv.lib $corner at $temperature C, do not edit"
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.4g $value}] ,]
    }
    close $channel
    file rename -force $path.new $path
}

proc tables::main {arguments} {
    variable root
    variable devices
    variable corners
    variable temperatures
    variable lengths
    variable drain_lengths
    variable targets
    variable drain_temperature
    variable gate_columns
    variable drain_columns
    variable most_jobs

    # OPTIONS
    set jobs $most_jobs
    set run [file join $root build gmid]
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            -jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $most_jobs} {
                    error "tables: -jobs takes a count from 1 to $most_jobs, not '$jobs'"
                }
            }
            -* {
                error "tables: unknown option $argument, the usage is tables.tcl ?-jobs count? ?run folder?"
            }
            default {
                set run $argument
            }
        }
    }
    set run [file normalize $run]
    set output [file join $root study gmid tables]
    check_tools
    file mkdir $run $output

    # GATE SWEEPS
    set folders {}
    foreach device $devices {
        foreach corner $corners {
            foreach temperature $temperatures {
                set name gmid_${device}_${corner}_$temperature
                lappend folders [prepare $run $name [gate_deck $device $corner $temperature]]
                dict set conditions $name [list $device $corner $temperature]
            }
        }
    }
    run_decks $folders $jobs
    foreach folder $folders {
        set name [file tail $folder]
        set device [lindex [dict get $conditions $name] 0]
        set sweep [read_sweep $folder [vectors $device [llength $lengths]] 121]
        check_grid $name $sweep 0.0 0.01
        dict set tables $name [gate_rows $name $sweep]
    }

    # DRAIN SWEEPS
    # A target above the gm/Id peak cannot be met. Its rows are left out of the gds table, and
    # the run names each such target in its last lines.
    set folders {}
    set unreached {}
    foreach device $devices {
        foreach corner $corners {
            set gate_name gmid_${device}_${corner}_$drain_temperature
            set rows [dict get $tables $gate_name]
            set biases {}
            foreach length $drain_lengths {
                set points [lsearch -all -inline -exact -index 0 $rows $length]
                set peak [lindex $points [falling_start $points] 2]
                foreach target $targets {
                    if {$target > $peak} {
                        lappend unreached "$device at $corner, $drain_temperature C, L $length um peaks at gm/Id [format %.2f $peak], below $target"
                        continue
                    }
                    lappend biases [list $length $target [target_vgs $gate_name $points $target]]
                }
            }
            set name gds_${device}_${corner}_$drain_temperature
            dict set conditions $name [list $device $corner $drain_temperature $biases]
            lappend folders [prepare $run $name [drain_deck $device $corner $drain_temperature $biases]]
        }
    }
    run_decks $folders $jobs
    foreach folder $folders {
        set name [file tail $folder]
        lassign [dict get $conditions $name] device corner temperature biases
        set sweep [read_sweep $folder [vectors $device [llength $biases]] 59]
        check_grid $name $sweep 0.02 0.01
        dict set tables $name [drain_rows $name $sweep $biases]
    }

    # WRITE
    file delete {*}[glob -nocomplain -directory $output gmid_*.csv gds_*.csv]
    dict for {name rows} $tables {
        lassign [dict get $conditions $name] device corner temperature
        set columns [expr {[string match gds_* $name] ? $drain_columns : $gate_columns}]
        write_table [file join $output $name.csv] $corner $temperature $columns $rows
    }
    puts "tables: [dict size $tables] tables in $output from the decks in $run"
    foreach line $unreached {
        puts "tables: no gds rows for a target above the gm/Id peak, $line"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tables::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
