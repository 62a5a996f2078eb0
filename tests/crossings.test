source [file join $::root study crossings crossings.tcl]

set crossings_conditions {typical slow fast slow_cold fast_hot_low slow_fast_passives fast_slow_passives}

proc crossings_case {name} {
    return [file join $::root tests cases crossings_$name]
}

proc crossings_spec {name} {
    set limits [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
    return [crossings::spec_named [dict get $limits specs] $name]
}

proc crossings_startup_spec {} {
    return [crossings::spec_named [dict get [crossings::read_config study/crossings/crossings.toml] specs] startup]
}

# Rows at the seven conditions, each met or missed by its value
proc crossings_rows {spec values} {
    set rows {}
    foreach condition $::crossings_conditions value $values {
        set limit [dict get $spec limit]
        set met [expr {[dict get $spec bound] eq "min" ? $value >= $limit : $value <= $limit}]
        dict set rows $condition [dict create status [expr {$met ? "met" : "missed"}] value $value]
    }
    return $rows
}

proc crossings_grade {spec values} {
    set grade [crossings::grade $spec [crossings_rows $spec $values]]
    return [list [dict get $grade grade] [dict get $grade worst] \
        [format %.4f [dict get $grade target]] [format %.4f [dict get $grade headroom]]]
}

proc crossings_sample {args} {
    set names {gain_db ugf_mhz pm_deg power_uw}
    if {$args eq "failed"} {
        return [dict create status failed]
    }
    set figures {}
    foreach name $names value $args {
        dict set figures $name $value
    }
    return [dict create status ok figures $figures]
}

# Sample logs laid out as signoff leaves them
proc crossings_build {cases} {
    set build [file join $::root build test crossings build]
    file delete -force $build
    set count 0
    foreach case $cases {
        set folder [file join $build crossings.sim.ac spec ac slow_sample_[incr count]]
        file mkdir $folder
        file copy [crossings_case sample_$case.txt] [file join $folder run.log]
    }
    return $build
}

# CONFIGURATION
test crossings-config {the crossings configuration gives the seven conditions in order and the startup row} -body {
    set config [crossings::read_config study/crossings/crossings.toml]
    set startup [crossings_startup_spec]
    list [dict keys [dict get $config corners]] [dict get $config corners fast_hot_low] \
        [dict get $startup bench] [dict get $startup figure] [dict get $startup bound] [dict get $startup limit]
} -result {{typical slow fast slow_cold fast_hot_low slow_fast_passives fast_slow_passives} {process ff vdd 1.08 temp 125 res bcs cap bcs ibias_scale 1.1} startup startup_error_mv max 1}

test crossings-config-itself {a configuration that includes itself fails} -body {
    crossings::read_config tests/cases/crossings_config_self.toml
} -returnCodes error -match glob -result {*crossings_config_self.toml includes itself}

test crossings-config-garbled {a line that is no table and no key fails} -body {
    crossings::read_config tests/cases/crossings_config_garbled.toml
} -returnCodes error -match glob -result {*line 4 of tests/cases/crossings_config_garbled.toml is not understood: vdd 1.08}

# GRADES
test crossings-grade-min-target-inside {57.76 dB is just over the 57.75 dB target and passes} -body {
    crossings_grade [crossings_spec dc_gain] {70 65 75 68 57.76 66 72}
} -result {pass fast_hot_low 0.0002 0.0502}

test crossings-grade-min-target-outside {57.74 dB is just under the 57.75 dB target and is marginal} -body {
    crossings_grade [crossings_spec dc_gain] {70 65 75 68 57.74 66 72}
} -result {marginal fast_hot_low -0.0002 0.0498}

test crossings-grade-min-limit-inside {55.01 dB just meets the 55 dB limit and is marginal} -body {
    crossings_grade [crossings_spec dc_gain] {70 65 75 68 55.01 66 72}
} -result {marginal fast_hot_low -0.0474 0.0002}

test crossings-grade-min-limit-outside {54.99 dB misses the 55 dB limit and fails} -body {
    crossings_grade [crossings_spec dc_gain] {70 65 75 68 54.99 66 72}
} -result {fail fast_hot_low -0.0478 -0.0002}

test crossings-grade-max-target-inside {94.99 uW is just under the 95 uW target and passes} -body {
    crossings_grade [crossings_spec power] {80 70 94.99 75 85 72 90}
} -result {pass fast 0.0001 0.0501}

test crossings-grade-max-target-outside {95.01 uW is just over the 95 uW target and is marginal} -body {
    crossings_grade [crossings_spec power] {80 70 95.01 75 85 72 90}
} -result {marginal fast -0.0001 0.0499}

test crossings-grade-max-limit-inside {99.99 uW just meets the 100 uW limit and is marginal} -body {
    crossings_grade [crossings_spec power] {80 70 99.99 75 85 72 90}
} -result {marginal fast -0.0525 0.0001}

test crossings-grade-max-limit-outside {100.01 uW misses the 100 uW limit and fails} -body {
    crossings_grade [crossings_spec power] {80 70 100.01 75 85 72 90}
} -result {fail fast -0.0527 -0.0001}

test crossings-worst-min {the lowest value is worst for a min limit, in both orders} -body {
    list [lindex [crossings_grade [crossings_spec dc_gain] {70 65 75 60 59 66 72}] 1] \
        [lindex [crossings_grade [crossings_spec dc_gain] {70 65 75 59 60 66 72}] 1]
} -result {fast_hot_low slow_cold}

test crossings-worst-max {the highest value is worst for a max limit, in both orders} -body {
    list [lindex [crossings_grade [crossings_spec power] {80 70 90 75 85 96 97}] 1] \
        [lindex [crossings_grade [crossings_spec power] {80 70 90 75 85 97 96}] 1]
} -result {fast_slow_passives slow_fast_passives}

test crossings-grade-not-measured {a condition not measured leaves the row not measured, with the worst of the others} -body {
    set rows [crossings_rows [crossings_spec dc_gain] {70 65 75 68 60 66 72}]
    dict set rows slow_cold {status {not measured} value {}}
    set grade [crossings::grade [crossings_spec dc_gain] $rows]
    list [dict get $grade grade] [dict get $grade worst] [format %.4f [dict get $grade target]]
} -result {{not measured} fast_hot_low 0.0390}

# START-UP
test crossings-startup-verdict {0.99 mV and exactly 1 mV pass, 1.01 mV fails, and no value is not measured} -body {
    lmap value {0.99 1 1.01} {crossings::startup_verdict [dict create status met value $value] 1}
} -result {pass pass fail}

test crossings-startup-verdict-none {a start-up that was not measured is not a pass} -body {
    crossings::startup_verdict {status {not measured} value {}} 1
} -result {not measured}

test crossings-startup-files {the startup rows of 0.99 mV and 1.01 mV read from their files pass and fail} -body {
    lmap case {inside outside} {
        set row [sizing::row_value [sizing::read_result [crossings_case startup_$case.txt] startup slow_cold] [crossings_startup_spec]]
        list [dict get $row value] [crossings::startup_verdict $row 1]
    }
} -result {{0.99 pass} {1.01 fail}}

test crossings-startup-largest {a largest error that is not the largest node error fails} -body {
    set result [sizing::read_result [crossings_case startup_disagrees.txt] startup slow_cold]
    crossings::startup_section [crossings_startup_spec] [dict create slow_cold [dict create startup $result]] slow_cold
} -returnCodes error -match glob -result {*has startup_error_mv 0.99, but its largest node error is 0.7}

# RESULT FILES
test crossings-results {a condition's result file is read with its command} -body {
    set results [crossings::read_results [crossings_case results] typical startup]
    dict get $results typical startup rows startup
} -result {status met value 4e-07 unit mV bound max limit 1}

test crossings-results-missing-file {a condition with no file for a bench fails} -body {
    crossings::read_results [crossings_case results] {typical slow} startup
} -returnCodes error -match glob -result {*there is no result file *crossings_results/slow/startup.txt}

test crossings-results-missing-condition {a condition with no results at all fails} -body {
    crossings::read_results [crossings_case results] {typical slow_cold} startup
} -returnCodes error -match glob -result {*crossings_results has no results for the condition slow_cold}

test crossings-results-garbled {a row whose value is not a number fails} -body {
    crossings::read_results [crossings_case garbled] typical startup
} -returnCodes error -match glob -result {*line 3 of *crossings_garbled/typical/startup.txt is not understood: row startup, met*}

test crossings-results-other-config {a file made from another configuration fails} -body {
    crossings::read_results [crossings_case other] typical startup
} -returnCodes error -match glob -result {*was made by 'signoff sim signoff/opamp.toml startup --schematic --corner typical', not by 'signoff sim study/crossings/crossings.toml startup*}

# LEVELS
proc crossings_levels {vcm low high least} {
    set figures [dict create gain_db_vcm [list $vcm $vcm ""] gain_db_low [list $low $low ""] \
        gain_db_high [list $high $high ""] gain_db [list $least $least ""]]
    return [crossings::levels [dict create path levels failure "" figures $figures] gain_db]
}

test crossings-levels-least {the least level is found whichever it is} -body {
    lmap levels {{70 68 69 68} {68 70 69 68} {70 69 68 68}} {dict get [crossings_levels {*}$levels] least}
} -result {low vcm high}

test crossings-levels-disagree {a printed least that is not the least level fails} -body {
    crossings_levels 70 68 69 69
} -returnCodes error -match glob -result {*has gain_db 69, but its least level is 68}

# TRACKING
test crossings-tracking {spread, highest and lowest against typical, in both orders} -body {
    lmap ratios {{typical 2.0 slow 1.9 fast 2.2} {typical 2.0 slow 2.2 fast 1.9}} {
        set track [crossings::tracking $ratios]
        list [format %.3f [dict get $track spread]] [dict get $track high] [format %.3f [dict get $track most]] \
            [dict get $track low] [format %.3f [dict get $track least]] [dict get $track within]
    }
} -result {{0.150 fast 1.100 slow 0.950 0} {0.150 slow 1.100 fast 0.950 0}}

test crossings-tracking-band {a branch 7.9% off its typical ratio is within 8%, one 8.1% off is not} -body {
    list [dict get [crossings::tracking {typical 1.0 slow 1.079 fast 0.921}] within] \
        [dict get [crossings::tracking {typical 1.0 slow 1.081 fast 1.0}] within] \
        [dict get [crossings::tracking {typical 1.0 slow 1.0 fast 0.919}] within]
} -result {1 0 0}

# SAMPLES
test crossings-sample-log {a sample's figures are read from its log} -body {
    crossings::sample_run [crossings_case sample_first.txt] {gain_db ugf_mhz pm_deg power_uw}
} -result {status ok figures {gain_db 69 ugf_mhz 19 pm_deg 70 power_uw 60}}

test crossings-sample-error {a log with an ngspice error is a failed sample} -body {
    crossings::sample_run [crossings_case sample_error.txt] {gain_db ugf_mhz pm_deg power_uw}
} -result {status failed reason {ngspice: Error: measure  crossing_hz  when(WHEN) : out of interval}}

test crossings-sample-unprinted {a log that does not print a figure is a failed sample} -body {
    crossings::sample_run [crossings_case sample_unprinted.txt] {gain_db ugf_mhz pm_deg power_uw}
} -result {status failed reason {pm_deg is printed 0 times}}

test crossings-sample-missing {a sample with no log is a failed sample} -body {
    dict get [crossings::sample_run [crossings_case sample_absent.txt] {gain_db}] status
} -result failed

test crossings-extract-failed {a failed sample is written as failed and read back as failed, as signoff counts it} -body {
    set build [crossings_build {first error second}]
    set samples [crossings::extract [crossings_case samples_failed_summary.txt] $build ac slow]
    set path [file join $::root build test crossings ac_slow.csv]
    crossings::write_samples $path test {gain_db ugf_mhz pm_deg power_uw} $samples
    set read [crossings::read_samples $path {gain_db ugf_mhz pm_deg power_uw}]
    list [lmap sample $read {dict get $sample status}] [lindex [split [sizing::slurp $path csv] \n] 3] \
        [dict get [crossings::yield [crossings_spec dc_gain] $read gain_db] limit]
} -result {{ok failed ok} 2,failed,failed,failed,failed 0.6666666666666666}

test crossings-extract-uncounted {a failed sample that signoff does not count fails the extraction} -body {
    crossings::extract [crossings_case samples_clean_summary.txt] [crossings_build {first error second}] ac slow
} -returnCodes error -match glob -result {*the logs of ac at slow hold 1 failed samples, and signoff none}

test crossings-extract-miscounted {two failed samples where signoff counts one fail the extraction} -body {
    crossings::extract [crossings_case samples_failed_summary.txt] [crossings_build {first error unprinted}] ac slow
} -returnCodes error -match glob -result {*signoff counts 1 of 3 runs of ac at slow failed, the logs 2 of 3}

test crossings-extract-range {samples whose range is not signoff's fail the extraction} -body {
    crossings::extract [crossings_case samples_range_summary.txt] [crossings_build {first second}] ac slow
} -returnCodes error -match glob -result {*run from 68 to 69 in gain_db, and signoff says 67 to 69}

test crossings-extract-count {fewer sample folders than the run had fail the extraction} -body {
    crossings::extract [crossings_case samples_clean_summary.txt] [crossings_build {first second}] ac slow
} -returnCodes error -match glob -result {*holds 2 sample folders at slow, and the run had 3}

test crossings-samples-csv {a failed sample in a CSV counts as meeting nothing} -body {
    set samples [crossings::read_samples [crossings_case samples_failed.csv] {gain_db ugf_mhz pm_deg power_uw}]
    list [lmap sample $samples {dict get $sample status}] [crossings::yield [crossings_spec dc_gain] $samples gain_db]
} -result {{ok failed ok ok} {count 4 failed 1 limit 0.75 target 0.5 extreme 56}}

test crossings-samples-garbled {a CSV field that is not a number fails} -body {
    crossings::read_samples [crossings_case samples_garbled.csv] {gain_db ugf_mhz pm_deg power_uw}
} -returnCodes error -match glob -result {*line 4 of *crossings_samples_garbled.csv holds '6o' for gain_db, which is not a number}

test crossings-samples-mixed {a sample that is failed in one field only fails} -body {
    crossings::read_samples [crossings_case samples_mixed.csv] {gain_db ugf_mhz pm_deg power_uw}
} -returnCodes error -match glob -result {*line 4 of *crossings_samples_mixed.csv holds 'failed' for gain_db, which is not a number}

test crossings-samples-gap {a CSV that skips a sample fails} -body {
    crossings::read_samples [crossings_case samples_gap.csv] {gain_db ugf_mhz pm_deg power_uw}
} -returnCodes error -match glob -result {*line 4 of *crossings_samples_gap.csv is sample 3, not 2}

test crossings-nominal {a mismatch run whose nominal gain is not the plain run's fails} -body {
    crossings::check_nominal [sizing::read_result [crossings_case samples_clean_summary.txt] ac slow] \
        [sizing::read_result [file join [crossings_case results] slow ac.txt] ac slow] {power_uw gain_db}
} -returnCodes error -match glob -result {*crossings_samples_clean_summary.txt has gain_db '69' without mismatch, and *crossings_results/slow/ac.txt '68'}

# YIELDS
test crossings-yield-min {55, 57.75, 54.99 and 60 dB give 75% within the limit and 50% at the target, with the least sample in both orders} -body {
    set samples [list [crossings_sample 55 20 60 90] [crossings_sample 57.75 20 60 90] [crossings_sample 54.99 20 60 90] [crossings_sample 60 20 60 90]]
    list [crossings::yield [crossings_spec dc_gain] $samples gain_db] \
        [dict get [crossings::yield [crossings_spec dc_gain] [lreverse $samples] gain_db] extreme]
} -result {{count 4 failed 0 limit 0.75 target 0.5 extreme 54.99} 54.99}

test crossings-yield-max {95, 95.01, 100 and 100.01 uW give 75% within the limit and 25% at the target, with the greatest sample in both orders} -body {
    set samples [list [crossings_sample 60 20 60 95] [crossings_sample 60 20 60 95.01] [crossings_sample 60 20 60 100] [crossings_sample 60 20 60 100.01]]
    list [crossings::yield [crossings_spec power] $samples power_uw] \
        [dict get [crossings::yield [crossings_spec power] [lreverse $samples] power_uw] extreme]
} -result {{count 4 failed 0 limit 0.75 target 0.25 extreme 100.01} 100.01}

test crossings-yield-all-failed {samples that all failed meet nothing and have no worst value} -body {
    crossings::yield [crossings_spec dc_gain] [list [crossings_sample failed] [crossings_sample failed]] gain_db
} -result {count 2 failed 2 limit 0.0 target 0.0 extreme {}}

# PELGROM
# Two devices of 4 um by 1 um at gm/Id 10 with AVT 4 mV um and a current factor term of 1% um:
# each gives (10 * 0.004)^2 / 4 + 0.01^2 / 4 = 4.25e-4, and the pair sqrt(8.5e-4) = 2.9155%.
test crossings-pelgrom {the ratio of a mirror adds both devices' threshold and current factor terms} -body {
    format %.5f [crossings::mirror_sigma {avt 0.004 abeta 0.01 dw 0 dl 0} {{4 1 10} {4 1 10}}]
} -result 0.02915

# One device of 10 um by 2 um with no Pelgrom terms, W drawn by 20 nm and L by 4 nm: hypot(0.002, 0.002).
test crossings-pelgrom-shape {the draws of W and L add their relative sizes} -body {
    format %.6f [crossings::mirror_sigma {avt 0 abeta 0 dw 20e-9 dl 4e-9} {{10 2 20}}]
} -result 0.002828

test crossings-ratio-sigma {ratios 1.9, 2.0 and 2.1 have a relative sigma of 5%, a failed sample left out} -body {
    set samples [list [dict create status ok figures {tail_ua 9.5 ibias_ua 5}] [dict create status failed] \
        [dict create status ok figures {tail_ua 10 ibias_ua 5}] [dict create status ok figures {tail_ua 10.5 ibias_ua 5}]]
    set sigma [crossings::ratio_sigma $samples tail_ua ibias_ua]
    list [dict get $sigma count] [format %.4f [dict get $sigma mean]] [format %.4f [dict get $sigma sigma]] \
        [expr {[dict get $sigma low] < 0.05 && [dict get $sigma high] > 0.05}]
} -result {3 2.0000 0.0500 1}

test crossings-ratio-sigma-short {one sample that ran gives no sigma} -body {
    crossings::ratio_sigma [list [dict create status ok figures {tail_ua 10 ibias_ua 5}] [dict create status failed]] tail_ua ibias_ua
} -returnCodes error -match glob -result {*1 samples ran, too few for a sigma}

# COMMITTED DOCUMENT
test crossings-document {regenerating doc/crossings.md gives the committed file} -body {
    set folder [file join $::root build test crossings doc]
    file delete -force $folder
    set made [sizing::slurp [crossings::write_document $folder] document]
    set committed [sizing::slurp [file join $::root doc crossings.md] document]
    list [expr {$made eq $committed}] [string match "Generated by study/crossings/crossings.tcl*, do not edit.*" $committed]
} -result {1 1}
