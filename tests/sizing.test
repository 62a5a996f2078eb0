source [file join $::root study sizing sizing.tcl]

proc sizing_case {name} {
    return [file join $::root tests cases sizing_$name]
}

proc sizing_specs {} {
    return [dict get [sizing::read_limits [sizing_case limits.toml]] specs]
}

proc sizing_spec {name} {
    foreach spec [sizing_specs] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no spec $name in the hand limits"
}

# Rows of a min or max limit at the three corners, each met or missed by its value
proc sizing_rows {spec typical slow fast} {
    set rows {}
    foreach corner {typical slow fast} value [list $typical $slow $fast] {
        if {$value eq "-"} {
            dict set rows $corner [dict create status "not measured" value ""]
            continue
        }
        set limit [dict get $spec limit]
        set met [expr {[dict get $spec bound] eq "min" ? $value >= $limit : $value <= $limit}]
        dict set rows $corner [dict create status [expr {$met ? "met" : "missed"}] value $value]
    }
    return $rows
}

proc sizing_grade {spec typical slow fast} {
    set grade [sizing::grade $spec [sizing_rows $spec $typical $slow $fast]]
    set room [dict get $grade headroom]
    if {$room ne ""} {
        set room [format %.4f $room]
    }
    return [list [dict get $grade grade] [dict get $grade worst] $room]
}

# LIMITS FILE
test sizing-limits {the hand limits file gives its corners and rows, with comments and quoted # read right} -body {
    set limits [sizing::read_limits [sizing_case limits.toml]]
    list [dict get $limits corners slow] \
        [lmap spec [dict get $limits specs] {list [dict get $spec name] [dict get $spec bound] [dict get $spec limit] [dict get $spec stretch]}] \
        [dict get [lindex [dict get $limits specs] 0] about]
} -result {{process ss vdd 1.08 temp 125 res wcs cap wcs ibias_scale 0.9} {{dc_gain min 55 0} {power max 100 0} {offset_yield min 0.945 1} {offset_sigma none {} 1}} {Open-loop DC gain, # not a comment}}

test sizing-limits-garbled {a line with no equals sign in the limits file fails} -body {
    sizing::read_limits [sizing_case limits_garbled.toml]
} -returnCodes error -match glob -result {*line 39 of *sizing_limits_garbled.toml is not understood: max 100}

test sizing-limits-missing {a limits file that is not there fails} -body {
    sizing::read_limits [sizing_case absent.toml]
} -returnCodes error -match glob -result {*there is no limits file *sizing_absent.toml}

# KIT FILES
test sizing-kit {the kit's mismatch, capacitor and resistor values, with Cc and Rz as ngspice gives them} -body {
    set limits [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
    set kit [sizing::read_kit $limits]
    list [dict get $kit nmos avt] [dict get $kit pmos abeta] [dict get $kit slow carea] [dict get $kit fast rsh_rhigh] \
        [format %.5f [expr {[sizing::cmim $kit typical 27 19e-6 19e-6] * 1e12}]] \
        [format %.1f [sizing::resistor $kit rhigh slow 125 0.5e-6 2e-6]] \
        [format %.1f [sizing::resistor $kit rppd typical 27 0.5e-6 15e-6]]
} -result {0.0039 0.0033 1.65e-15 1020.0 0.54454 6688.2 7757.2}

test sizing-kit-no-root {the kit cannot be read without PDK_ROOT} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    sizing::read_kit [sizing::read_limits [sizing_case limits.toml]]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test sizing-kit-missing {a kit folder without the model files fails} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $::root build test nokit]
} -body {
    sizing::read_kit [sizing::read_limits [sizing_case limits.toml]]
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -match glob -result {*there is no kit file *nokit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib}

# RESULT LINES
test sizing-parse-met {met rows give their value, unit, bound and limit} -body {
    set result [sizing::read_result [file join [sizing_case results] ac_typical.txt] ac typical]
    list [dict get $result command] [dict get $result rows dc_gain] [dict get $result rows power] \
        [dict get $result figures gain_at_1hz]
} -result {{signoff sim signoff/opamp.toml ac --schematic --corner typical} {status met value 74.18019 unit dB bound min limit 55} {status met value 75.71669 unit uW bound max limit 100} {74.18 74.744 {}}}

test sizing-parse-missed {a missed row keeps its value} -body {
    dict get [sizing::read_result [file join [sizing_case results] ac_slow.txt] ac slow] rows dc_gain
} -result {status missed value 54.9 unit dB bound min limit 55}

test sizing-parse-measured {a mean row without a unit and a sigma row with no limit} -body {
    set result [sizing::read_result [file join [sizing_case results] offset_typical.txt] offset typical]
    list [dict get $result rows offset_yield] [dict get $result rows offset_sigma] [dict get $result spread vos_mv]
} -result {{status missed value 0.81 unit {} bound min limit 0.945} {status measured value 3.409111 unit mV bound none limit {}} {-8.6289 8.8963 3.41}}

test sizing-parse-not-measured {a row that was not measured keeps the bench's message} -body {
    set result [sizing::read_result [sizing_case not_measured.txt] dcsweep typical]
    list [dict get $result rows output_swing status] [string range [dict get $result failure] 0 13] [dict get $result figures]
} -result {{not measured} {ngspice: Error} {}}

test sizing-parse-mismatch {the mismatch line gives each figure's range and sigma} -body {
    set result [sizing::read_result [sizing_case mismatch.txt] step slow]
    list [dict get $result spread slew_fall_vus] [dict get $result figures slew_fall_vus] [dict get $result rows settling status]
} -result {{9.4845 10.944 0.348} {10.117 10.117 {}} missed}

test sizing-parse-garbled {a row value that is not a number fails} -body {
    sizing::read_result [sizing_case garbled.txt] ac typical
} -returnCodes error -match glob -result {*line 3 of *sizing_garbled.txt is not understood: row dc_gain, met*}

test sizing-parse-garbled-figures {a bench figure that is not a number fails} -body {
    sizing::read_result [sizing_case garbled_figures.txt] ac typical
} -returnCodes error -match glob -result {*line 2 of *sizing_garbled_figures.txt holds 'gain_db=seventy', which is not a figure}

test sizing-parse-unparsed {a line of no known kind fails} -body {
    sizing::read_result [sizing_case unparsed.txt] ac typical
} -returnCodes error -match glob -result {*line 4 of *sizing_unparsed.txt is not understood: Warning: the run took longer than usual}

test sizing-parse-missing-file {a result file that is not there fails} -body {
    sizing::read_result [file join [sizing_case results] step_typical.txt] step typical
} -returnCodes error -match glob -result {*there is no result file *step_typical.txt}

test sizing-parse-wrong-run {a file made by a run of another corner fails} -body {
    sizing::read_result [file join [sizing_case results] ac_fast.txt] ac slow
} -returnCodes error -match glob -result {*ac_fast.txt was made by 'signoff sim signoff/opamp.toml ac --schematic --corner fast', not by the ac run at slow}

test sizing-parse-row-at-other-corner {a row of another corner in a corner's file fails} -body {
    sizing::read_result [sizing_case other_corner.txt] ac fast
} -returnCodes error -match glob -result {*line 3 of *sizing_other_corner.txt is a row at slow in a file of the fast corner}

# ROWS AGAINST THE LIMITS
test sizing-results {the three corners of each row are read and checked} -body {
    set results [sizing::read_results [sizing_case results] [sizing_specs]]
    lmap name {dc_gain power offset_yield offset_sigma} {
        lmap corner {typical slow fast} {dict get $results rows $name $corner status}
    }
} -result {{met missed met} {met met met} {missed met {not measured}} {measured measured {not measured}}}

test sizing-results-missing-corner {a bench with no file at one corner fails} -body {
    sizing::read_results [sizing_case partial] [list [sizing_spec dc_gain]]
} -returnCodes error -match glob -result {*has no ac result at the fast corner, ac_fast.txt}

test sizing-results-missing-row {a row the limits hold but the file does not fails} -body {
    sizing::read_results [sizing_case results] [list [dict replace [sizing_spec dc_gain] name unity_gain_frequency]]
} -returnCodes error -match glob -result {*ac_typical.txt has no row unity_gain_frequency at typical}

test sizing-results-missing-folder {a result folder that is not there fails} -body {
    sizing::read_results [sizing_case absent] [sizing_specs]
} -returnCodes error -match glob -result {*there is no result folder *sizing_absent}

test sizing-results-word-disagrees {a row called met with a value below its limit fails} -body {
    sizing::row_value [sizing::read_result [sizing_case disagree.txt] ac typical] [sizing_spec dc_gain]
} -returnCodes error -match glob -result {*sizing_disagree.txt says dc_gain met with 54.98 against 55}

test sizing-results-other-limit {a row graded against another limit than the limits file's fails} -body {
    sizing::row_value [sizing::read_result [sizing_case other_limit.txt] ac typical] [sizing_spec dc_gain]
} -returnCodes error -match glob -result {*sizing_other_limit.txt grades dc_gain against 50, the limits file against 55}

test sizing-results-bench-disagrees {a row whose value is not the bench line's figure fails} -body {
    sizing::row_value [sizing::read_result [sizing_case bench_disagrees.txt] ac typical] [sizing_spec dc_gain]
} -returnCodes error -match glob -result {*sizing_bench_disagrees.txt has gain_db 47.18 on its bench line and 74.18019 on row dc_gain}

# GRADES
test sizing-grade-min-inside {57.76 against a min of 55 is 5.02% over, a pass} -body {
    sizing_grade [sizing_spec dc_gain] 60 57.76 70
} -result {pass slow 0.0502}

test sizing-grade-min-outside {57.74 against a min of 55 is 4.98% over, marginal} -body {
    sizing_grade [sizing_spec dc_gain] 60 57.74 70
} -result {marginal slow 0.0498}

test sizing-grade-min-missed {54.99 against a min of 55 fails} -body {
    sizing_grade [sizing_spec dc_gain] 60 54.99 70
} -result {fail slow -0.0002}

test sizing-grade-max-inside {94.99 against a max of 100 is 5.01% under, a pass} -body {
    sizing_grade [sizing_spec power] 80 70 94.99
} -result {pass fast 0.0501}

test sizing-grade-max-outside {95.01 against a max of 100 is 4.99% under, marginal} -body {
    sizing_grade [sizing_spec power] 80 70 95.01
} -result {marginal fast 0.0499}

test sizing-grade-max-missed {100.01 against a max of 100 fails} -body {
    sizing_grade [sizing_spec power] 80 70 100.01
} -result {fail fast -0.0001}

test sizing-grade-limit-met {a value on the limit is met, with no headroom} -body {
    sizing_grade [sizing_spec dc_gain] 55 60 70
} -result {marginal typical 0.0000}

test sizing-worst-min {the lowest value is worst for a min limit, in both orders} -body {
    list [lindex [sizing_grade [sizing_spec dc_gain] 60 58 59] 1] [lindex [sizing_grade [sizing_spec dc_gain] 58 60 59] 1]
} -result {slow typical}

test sizing-worst-max {the highest value is worst for a max limit, in both orders} -body {
    list [lindex [sizing_grade [sizing_spec power] 90 95 92] 1] [lindex [sizing_grade [sizing_spec power] 95 90 92] 1]
} -result {slow typical}

test sizing-grade-not-measured {a corner not measured leaves the row not measured, unless another corner missed} -body {
    list [sizing_grade [sizing_spec dc_gain] 60 - 70] [lindex [sizing_grade [sizing_spec dc_gain] 60 54 -] 0]
} -result {{{not measured} typical 0.0909} fail}

test sizing-grade-recorded {a row with no limit is recorded} -body {
    set results [sizing::read_results [sizing_case results] [list [sizing_spec offset_sigma]]]
    list [dict get [sizing::grade [sizing_spec offset_sigma] [dict get $results rows offset_sigma]] grade] \
        [dict get [sizing::grade [sizing_spec offset_sigma] [dict remove [dict get $results rows offset_sigma] fast]] grade]
} -result {{not measured} recorded}

test sizing-crosses {a mismatch spread crosses a min limit with its low end and a max limit with its high end} -body {
    list [sizing::crosses [sizing_spec dc_gain] 54.99 60] [sizing::crosses [sizing_spec dc_gain] 55.01 60] \
        [sizing::crosses [sizing_spec power] 90 100.01] [sizing::crosses [sizing_spec power] 90 99.99] \
        [sizing::crosses [sizing_spec offset_sigma] 0 100]
} -result {1 0 1 0 0}

test sizing-off-by-two {the comparison flags a ratio just outside 0.5 to 2} -body {
    lmap ratio {0.49 0.51 1.99 2.01} {sizing::off_by_two $ratio}
} -result {1 0 0 1}

# BUDGET SUMS
test sizing-pelgrom {pair, fold sources and mirror add in squares after their gm ratios} -body {
    set kit {nmos {avt 0.004 abeta 0} pmos {avt 0.002 abeta 0}}
    set sigma [sizing::pelgrom $kit {
        {pair nmos 2e-6 2e-6 20 1}
        {fold pmos 4e-6 4e-6 15 0.5}
        {mirror nmos 1e-6 1e-6 12 0.25}
    }]
    list [format %.4f [expr {[dict get $sigma sigma] * 1e3}]] [lmap {name value} [dict get $sigma shares] {format %.4f [expr {$value * 1e3}]}]
} -result {3.1820 {2.8284 0.3536 1.4142}}

test sizing-pelgrom-factor {the current factor term adds to AVT over the device's gm/Id} -body {
    set kit {nmos {avt 0.004 abeta 0.01}}
    format %.4f [expr {[dict get [sizing::pelgrom $kit {{pair nmos 1e-6 1e-6 10 1}}] sigma] * 1e3}]
} -result 5.8310

test sizing-slew-edges {rising is the first stage's min(tail, I3) / Cc, falling also I7 / (CL + Cc)} -body {
    set fold_bound [sizing::slew 10e-6 8e-6 15e-6 0.5e-12 1e-12 0.1 0.3 1e-3]
    set tail_bound [sizing::slew 6e-6 10e-6 30e-6 0.5e-12 1e-12 0.1 0.3 1e-3]
    lmap slew [list $fold_bound $tail_bound] {
        list [format %.2f [expr {[dict get $slew rise] * 1e-6}]] [format %.2f [expr {[dict get $slew fall] * 1e-6}]]
    }
} -result {{16.00 10.00} {12.00 12.00}}

test sizing-slew-bench {20 to 80% of 0.3 V through the pair's tanh, with and without the output's limit} -body {
    set free [sizing::slew 10e-6 10e-6 1 1e-12 1e-12 0.1 0.3 1e-3]
    set limited [sizing::slew 10e-6 10e-6 16e-6 1e-12 1e-12 0.1 0.3 1e-3]
    list [format %.3f [expr {[dict get $free rise_bench] * 1e-6}]] [format %.3f [expr {[dict get $limited fall_bench] * 1e-6}]] \
        [format %.3f [expr {[dict get $limited rise_bench] * 1e-6}]] [format %.2f [expr {[dict get $free settle] * 1e9}]]
} -result {8.372 7.608 8.372 69.10}

# DEVICE LIST
test sizing-topology {the committed device list holds the circuit the budget was written for} -body {
    sizing::check_topology [sizing::read_design [file join $::root xschem opamp_devices.tcl]]
} -result {}

# The committed device list with one edit, which must match
proc sizing_rewired {name pattern replacement} {
    set list [sizing::slurp [file join $::root xschem opamp_devices.tcl] "device list"]
    if {![regsub -all $pattern $list $replacement list]} {
        error "the device list has nothing that matches $pattern"
    }
    set path [file join $::root build test sizing_devices_$name.tcl]
    sizing::write $path $list
    return $path
}

test sizing-topology-rewired {M7 with its gate moved off vn7 fails} -setup {
    set rewired [sizing_rewired rewired {(M7 nmos .OUT )vn7 } {\1nb }]
} -body {
    sizing::check_topology [sizing::read_design $rewired]
} -returnCodes error -match glob -result {*M7 is not on net vn7, which the budget expects}

test sizing-topology-follower-reversed {MF with its drain and source swapped fails, as its current would no longer leave zt for vn7} -setup {
    set path [sizing_rewired follower {(MF pmos \{)vn7 tail zt } {\1zt tail vn7 }]
} -body {
    sizing::check_topology [sizing::read_design $path]
} -returnCodes error -match glob -result {*the drain of MF is zt, not vn7, which the budget expects}

test sizing-topology-cc-unit {a Cc unit moved from nz to o1 fails} -setup {
    set path [sizing_rewired cc_unit {(CC2 cmim \{)nz } {\1o1 }]
} -body {
    sizing::check_topology [sizing::read_design $path]
} -returnCodes error -match glob -result {*passive CC2 is on o1 and OUT, not nz and OUT, which the budget expects}

test sizing-topology-no-cc {a device list with no Cc unit fails} -setup {
    set path [sizing_rewired no_cc {\n\s*\{CC[0-9]+ cmim [^\n]*} {}]
} -body {
    sizing::read_design $path
} -returnCodes error -match glob -result {*has no cmim unit of Cc, named CC1 and on}

test sizing-topology-missing {a device list that is not there fails} -body {
    sizing::read_design [sizing_case absent.tcl]
} -returnCodes error -match glob -result {*there is no device list *sizing_absent.tcl}

# BRANCH CURRENTS AND CC
test sizing-reference-current {M7R carries MP7's current less MFB's, and M7 copies M7R} -body {
    set design [sizing::read_design [file join $::root xschem opamp_devices.tcl]]
    set current [sizing::branch_currents $design 5e-6]
    list [expr {abs([dict get $current M7R] - ([dict get $current MP7] - [dict get $current MFB])) < 1e-15}] \
        [expr {[dict get $current MF] == [dict get $current MFB]}] \
        [expr {abs([dict get $current M7] - [sizing::ratio $design M7 M7R] * [dict get $current M7R]) < 1e-15}]
} -result {1 1 1}

test sizing-reference-off {an MFB that sinks all MP7 gives leaves M7R off and fails} -setup {
    set path [sizing_rewired sink {(MFB nmos \{vn7 nb VSS VSS\}) \S+} {\1 400u}]
} -body {
    sizing::branch_currents [sizing::read_design $path] 5e-6
} -returnCodes error -match glob -result {*MP7 gives no more than MFB sinks through MF, so M7R and M7 are off}

# Units of 10 x 10 um and 5 x 20 um at typical and 27 C: 1.5 fF/um2 times 100 um2 plus 40 aF/um times
# 40 um and 50 um of perimeter, 151.6 fF and 152 fF
test sizing-cc-units {Cc is the sum of its units, each with its own area and perimeter} -body {
    set limits [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
    set kit [sizing::read_kit $limits]
    set design {cc {CC1 CC2} passives {CC1 {width 10e-6 length 10e-6} CC2 {width 5e-6 length 20e-6}}}
    format %.1f [expr {[sizing::cc_value $design $kit typical 27] * 1e15}]
} -result 303.6

# TEMPLATE
test sizing-template-unknown {a placeholder of no known kind fails} -body {
    sizing::attempts_document [sizing_case template_unknown.md.in] [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
} -returnCodes error -match glob -result {*line 3 of *sizing_template_unknown.md.in holds a placeholder that is not understood: @table attempt1@}

test sizing-template-missing {a placeholder for results that are not there fails} -body {
    sizing::attempts_document [sizing_case template_missing.md.in] [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
} -returnCodes error -match glob -result {*there is no result folder *results/nothing}

# COMMITTED DOCUMENTS
test sizing-documents {regenerating doc/sizing.md and doc/sizing_attempts.md gives the committed files} -body {
    set folder [file join $::root build test sizing]
    file delete -force $folder
    sizing::documents $folder
    lmap name {sizing.md sizing_attempts.md} {
        set made [sizing::slurp [file join $folder $name] document]
        set committed [sizing::slurp [file join $::root doc $name] document]
        list $name [expr {$made eq $committed}] [string match "Generated by study/sizing/sizing.tcl*, do not edit.*" $committed]
    }
} -result {{sizing.md 1 1} {sizing_attempts.md 1 1}}
