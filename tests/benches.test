# HARNESS
namespace eval bench {
    variable runs 0
    variable folder ""
}

# Signoff ends every deck with these, since ngspice otherwise loses one of the parameters defined twice.
proc bench::spare_parameters {} {
    set names {}
    for {set number 0} {$number < 100} {incr number} {
        lappend names signoff_spare$number=0
    }
    return ".param [join $names]"
}

# DECK BODY
# Read as signoff reads it, without title, comment lines, trailing comments and .end, with continuations joined.
proc bench::body {path} {
    if {![file isfile $path]} {
        error "bench file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set lines [lmap line $lines {string trim $line}]
    if {![string match .* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }

    set kept {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+(\$\s|;).*} $line {} line
        if {[string index $line 0] eq "+" && $kept ne ""} {
            lset kept end "[lindex $kept end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.(lib|inc\w*|temp)\y} $line]} {
            error "$path: '$line' has no place in a bench, as signoff supplies the models and the temperature"
        }
        if {[string tolower $line] ne ".end"} {
            lappend kept $line
        }
    }
    return [join $kept "\n"]
}

# RUN
# The parameters go before and after the deck body, as a corner's do. Those not given are the typical corner's.
proc bench::run {bench case {parameters {}}} {
    variable runs
    variable folder
    set deck [file join $::root benches $bench.sp]
    set model [file join $::root tests cases bench_$case.spice]
    set body [body $deck]
    if {![file isfile $model]} {
        error "behavioural case $model is missing"
    }
    set parameters [dict merge {vdd 1.2 ibias_scale 1.0} $parameters]
    set cards [lmap {name value} $parameters {string cat ".param $name=$value"}]

    set folder [file join $::root build test bench [incr runs]-$bench-$case]
    file delete -force $folder
    file mkdir $folder
    file copy $model [file join $folder cells.spice]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $bench on $case\n.option seed=1\n.temp 27"
    puts $channel [join $cards "\n"]
    puts $channel ".include cells.spice\n$body"
    puts $channel [join $cards "\n"]
    puts $channel "[spare_parameters]\n.end"
    close $channel

    set here [pwd]
    set before [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set status [catch {exec stdbuf -oL ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $before
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "$bench on $case: ngspice did not run: $output"
    }
    check $output "$bench on $case"
    if {$status} {
        error "$bench on $case: ngspice exited with an error ([lindex [split [string trim $output] "\n"] 0]), see $folder/run.log"
    }
    return [values $output]
}

# ERRORS AND WARNINGS
# Stricter than signoff, which lets most warnings pass. Our benches are to raise none.
proc bench::check {output what} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|^\s*error:|^\s*Warning|failed!|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|Undefined parameter|Unable to open|Too (few|many) parameters}
    set found [lsearch -all -inline -regexp [split $output "\n"] $pattern]
    if {$found ne ""} {
        error "$what: ngspice says [join [lrange $found 0 1] { / }]"
    }
}

# VALUES
# Every line that starts with a name and = must hold one real number, as signoff reads them.
proc bench::values {output} {
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set found {}
    foreach line [split $output "\n"] {
        if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {[string trim $rest] eq "bytes."} {
            continue
        }
        if {![regexp "^($number)(,-?0\\.0*e\\+00)?$" $value -> real]} {
            error "unparsed line in the bench output: $line"
        }
        dict lappend found [string tolower $name] $real
    }
    return $found
}

proc bench::last_log {} {
    variable folder
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::figure {values name} {
    if {![dict exists $values $name]} {
        error "no line '$name = number' was printed"
    }
    set printed [dict get $values $name]
    if {[llength $printed] != 1} {
        error "$name was printed [llength $printed] times"
    }
    return [lindex $printed 0]
}

proc bench::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc bench::levels {low vcm high} {
    return [run ac levels [dict create gain_low $low gain_vcm $vcm gain_high $high]]
}

# AC
test bench-ac-margin-45 {two poles at a known 45.08 degree margin read within 1 degree} -body {
    set values [bench::levels 1000 1000 1000]
    list [bench::near [bench::figure $values pm_deg] 45.08 1.0] \
        [bench::near [bench::figure $values gain_db] 60.0 0.01] \
        [bench::near [bench::figure $values ugf_mhz] 7.071 0.02]
} -result {ok ok ok}

test bench-ac-margin-negative {three poles past the crossing read a margin below 0, not a wrapped 323 degrees} -body {
    set margin [bench::figure [bench::run ac three_pole] pm_deg]
    list [expr {$margin < 0}] [bench::near $margin -36.58 1.0]
} -result {1 ok}

test bench-ac-worst-low {with the gain rising with the input, gain and UGF are worst low and the margin high} -body {
    set values [bench::levels 500 1000 2000]
    list [expr {[bench::figure $values gain_db] == [bench::figure $values gain_db_low]}] \
        [expr {[bench::figure $values ugf_mhz] == [bench::figure $values ugf_mhz_low]}] \
        [expr {[bench::figure $values pm_deg] == [bench::figure $values pm_deg_high]}] \
        [bench::near [bench::figure $values gain_db] 53.98 0.01] \
        [bench::near [bench::figure $values ugf_mhz] 4.278 0.02] \
        [bench::near [bench::figure $values pm_deg] 33.05 0.5]
} -result {1 1 1 ok ok ok}

test bench-ac-worst-high {with the gain falling with the input, gain and UGF are worst high and the margin low} -body {
    set values [bench::levels 2000 1000 500]
    list [expr {[bench::figure $values gain_db] == [bench::figure $values gain_db_high]}] \
        [expr {[bench::figure $values ugf_mhz] == [bench::figure $values ugf_mhz_high]}] \
        [expr {[bench::figure $values pm_deg] == [bench::figure $values pm_deg_low]}] \
        [bench::near [bench::figure $values gain_db] 53.98 0.01] \
        [bench::near [bench::figure $values pm_deg] 33.05 0.5]
} -result {1 1 1 ok ok}

test bench-ac-worst-vcm {with the gain lowest at vcm, gain and UGF are worst there and the margin low} -body {
    set values [bench::levels 2000 500 1000]
    list [expr {[bench::figure $values gain_db] == [bench::figure $values gain_db_vcm]}] \
        [expr {[bench::figure $values ugf_mhz] == [bench::figure $values ugf_mhz_vcm]}] \
        [expr {[bench::figure $values pm_deg] == [bench::figure $values pm_deg_low]}] \
        [bench::near [bench::figure $values ugf_mhz_high] 7.071 0.02]
} -result {1 1 1 ok}

test bench-ac-no-crossing {a gain below 1 at every level fails the run instead of printing a UGF} -body {
    bench::levels 0.5 0.5 0.5
} -returnCodes error -match glob -result {*crossing_hz*}

test bench-ac-one-level-no-crossing {a level without a crossing fails the run, and no worst is printed from the other two} -body {
    list [catch {bench::levels 1000 1000 0.5} message] [string match *crossing_hz* $message] \
        [regexp -line {^(gain_db|ugf_mhz|pm_deg) =} [bench::last_log]]
} -result {1 1 0}

test bench-ac-power {power is vdd times the supply current with IBIAS in it, at both corners' parameters} -body {
    set typical [bench::figure [bench::levels 1000 1000 1000] power_uw]
    set values [bench::run ac levels {vdd 1.08 ibias_scale 1.1 gain_low 1000 gain_vcm 1000 gain_high 1000}]
    list [bench::near $typical 78.0 0.01] [bench::near [bench::figure $values power_uw] 64.26 0.01]
} -result {ok ok}

test bench-ac-levels-follow-vdd {after each reset the input levels still follow the corner's vdd} -body {
    set values [bench::run ac levels {vdd 1.08 gain_low 500 gain_vcm 1000 gain_high 2000}]
    list [bench::near [bench::figure $values gain_db_vcm] 53.98 0.01] \
        [bench::near [bench::figure $values gain_db_low] 53.98 0.01] \
        [bench::near [bench::figure $values gain_db_high] 60.0 0.01]
} -result {ok ok ok}

# STEP
proc bench::slew {gm rise fall} {
    return [run step slew [dict create gm $gm slew_rise $rise slew_fall $fall]]
}

test bench-step-slew {a faster rising edge reads as the rising slew} -body {
    set values [bench::slew 1m 20 10]
    list [bench::near [bench::figure $values slew_rise_vus] 20.0 0.1] \
        [bench::near [bench::figure $values slew_fall_vus] 10.0 0.1] \
        [bench::near [bench::figure $values settle_ns] 17.03 0.3]
} -result {ok ok ok}

test bench-step-slew-swapped {a faster falling edge reads as the falling slew} -body {
    set values [bench::slew 1m 10 20]
    list [bench::near [bench::figure $values slew_rise_vus] 10.0 0.1] \
        [bench::near [bench::figure $values slew_fall_vus] 20.0 0.1] \
        [bench::near [bench::figure $values settle_ns] 31.32 0.3]
} -result {ok ok ok}

test bench-step-settle-glitch {OUT coming back into the band on the falling edge is not read as settling} -body {
    bench::near [bench::figure [bench::run step glitch] settle_ns] 22.03 0.3
} -result ok

test bench-step-settle-ringing {settling is taken where the ringing last leaves the 1 mV band} -body {
    bench::near [bench::figure [bench::run step ringing] settle_ns] 42.76 0.2
} -result ok

test bench-step-settle-inside {settling just inside the 600 ns the bench can judge is measured} -body {
    bench::near [bench::figure [bench::slew 9.54u 1e6 1e6] settle_ns] 596.1 0.5
} -result ok

test bench-step-settle-outside {settling just past 600 ns fails the run, as its final value is not known} -body {
    bench::slew 9.37u 1e6 1e6
} -returnCodes error -match glob -result {*more than 1 mV from its final value*}

# DCSWEEP
proc bench::swing {centre width {hump_at 0.1} {hump_depth 0}} {
    set parameters [dict create centre $centre width $width hump_at $hump_at hump_width 0.05 hump_depth $hump_depth]
    return [figure [run dcsweep swing $parameters] swing_vpp]
}

test bench-dcsweep-edges-inside {band edges 0.5 mV inside the points at 0.2 and 1.0 V read 0.799 V} -body {
    bench::near [bench::swing 0.6 0.3995] 0.799 0.0002
} -result ok

test bench-dcsweep-edges-outside {band edges 0.5 mV outside the points at 0.2 and 1.0 V read 0.801 V} -body {
    bench::near [bench::swing 0.6 0.4005] 0.801 0.0002
} -result ok

test bench-dcsweep-hump-low {a gain hump within 6 dB near VSS but apart from the band is left out} -body {
    bench::near [bench::swing 0.6 0.3 0.1 2.3] 0.6 0.0002
} -result ok

test bench-dcsweep-hump-high {a gain hump within 6 dB near VDD but apart from the band is left out} -body {
    bench::near [bench::swing 0.6 0.3 1.1 2.3] 0.6 0.0002
} -result ok

test bench-dcsweep-no-edge {a gain within 6 dB over the whole sweep fails the run} -body {
    bench::swing 0.6 2.0
} -returnCodes error -match glob -result {*stays within 6 dB of its peak*}

# OFFSET
proc bench::offset {millivolts} {
    set values [run offset offset [dict create offset_mv $millivolts]]
    return [list [format %.3f [figure $values vos_mv]] [format %g [figure $values in_window]]]
}

test bench-offset-inside {4.99 mV of either sign is in the window} -body {
    concat [bench::offset 4.99] [bench::offset -4.99]
} -result {4.990 1 -4.990 1}

test bench-offset-outside {5.01 mV of either sign is out of the window} -body {
    concat [bench::offset 5.01] [bench::offset -5.01]
} -result {5.010 0 -5.010 0}

# STARTUP
test bench-startup-inside {zt 0.99 mV above its operating point at 30 us reads 0.99 mV, the largest of the nodes} -body {
    set values [bench::run startup startup_inside]
    list [bench::near [bench::figure $values startup_error_mv] 0.99 0.003] \
        [bench::near [bench::figure $values error_zt_mv] 0.99 0.003] \
        [bench::near [bench::figure $values error_vbp_mv] 0.5 0.003] \
        {*}[lmap node {nb ibias vcp vn7 o1 out} {bench::near [bench::figure $values error_${node}_mv] 0 0.003}]
} -result {ok ok ok ok ok ok ok ok ok}

test bench-startup-outside {o1 1.01 mV below its operating point at 30 us reads 1.01 mV, the largest of the nodes} -body {
    set values [bench::run startup startup_outside]
    list [bench::near [bench::figure $values startup_error_mv] 1.01 0.003] \
        [bench::near [bench::figure $values error_o1_mv] 1.01 0.003] \
        [bench::near [bench::figure $values error_vbp_mv] 0.5 0.003] \
        {*}[lmap node {nb ibias vcp zt vn7 out} {bench::near [bench::figure $values error_${node}_mv] 0 0.003}]
} -result {ok ok ok ok ok ok ok ok ok}

# HARNESS CHECKS
test bench-harness-missing-bench {a bench file that is not there fails} -body {
    bench::run nobench levels
} -returnCodes error -match glob -result {*nobench.sp is missing*}

test bench-harness-missing-case {a behavioural case that is not there fails} -body {
    bench::run offset nocase
} -returnCodes error -match glob -result {*bench_nocase.spice is missing*}

test bench-harness-unparsed {a value line that is not one number fails} -body {
    bench::values "gain_db = 6.0e+01\nugf_mhz = 2.7e+01x\n"
} -returnCodes error -match glob -result {*unparsed line*ugf_mhz*}

test bench-harness-error-line {an ngspice error fails the run though figures were printed} -body {
    bench::check "gain_db = 6.0e+01\nError: measure  crossing_hz  when(WHEN) : out of interval\n" test
} -returnCodes error -match glob -result {*crossing_hz*}

test bench-harness-absent {a figure that was not printed fails} -body {
    bench::figure [bench::values "gain_db = 6.0e+01\n"] pm_deg
} -returnCodes error -match glob -result {*no line 'pm_deg = number'*}

test bench-harness-twice {a figure printed twice fails} -body {
    bench::figure [bench::values "pm_deg = 60\npm_deg = 61\n"] pm_deg
} -returnCodes error -match glob -result {*printed 2 times*}

# DECKS
test bench-decks-plain {each deck has a title, the defaults, one supply at vdd and no models, temperature or seed} -body {
    lmap bench {ac step dcsweep offset} {
        set channel [open [file join $::root benches $bench.sp]]
        set text [read $channel]
        close $channel
        list $bench [string match {\* *} $text] \
            [regexp -line {^\.param vdd=1\.2 ibias_scale=1\.0$} $text] \
            [regexp -line {^vsupply vdd 0 \{vdd\}$} $text] \
            [regexp -line {^ireference vdd ibias \{5u\*ibias_scale\}$} $text] \
            [regexp -line {^xdut vdd 0 inp \S+ out ibias opamp$} $text] \
            [regexp -line {^cload out 0 1p$} $text] \
            [regexp -nocase -line {^\s*(\.lib|\.temp|\.inc|\.option|setseed)} $text]
    }
} -result {{ac 1 1 1 1 1 1 0} {step 1 1 1 1 1 1 0} {dcsweep 1 1 1 1 1 1 0} {offset 1 1 1 1 1 1 0}}
