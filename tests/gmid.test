source [file join $root study gmid gmid.tcl]

proc gmid_case {name} {
    return [file join $::root tests cases gmid_$name.csv]
}

proc rounded {point names} {
    return [lmap name $names {format %.4g [dict get $point $name]}]
}

# INTERPOLATION
test gmid-interpolate {gm/Id 14 lies halfway between the 0.3 V and 0.4 V rows} -body {
    rounded [gmid::table_bias_point [gmid_case hand] 1 14] {vgs id_per_w gm_gds ft_hz gds_per_w cgg_per_w vth}
} -result {0.35 3.162e-06 35 3.162e+08 3.162e-07 3.5e-15 0.3}

test gmid-interpolate-length {L 2 um reads its own rows} -body {
    rounded [gmid::table_bias_point [gmid_case hand] 2 14] {vgs id_per_w gm_gds ft_hz vth}
} -result {0.35 3.162e-06 70 1.581e+08 0.32}

test gmid-falling-side {gm/Id 19 is read above the peak, in rows written in rising Vgs order} -body {
    rounded [gmid::table_bias_point [gmid_case hand] 1 19] {vgs id_per_w}
} -result {0.225 1.778e-07}

test gmid-falling-side-reversed {gm/Id 19 is read above the peak, in rows written in falling Vgs order} -body {
    rounded [gmid::table_bias_point [gmid_case hand] 2 19] {vgs id_per_w}
} -result {0.225 1.778e-07}

test gmid-range-ends {the peak and the least gm/Id are inside the range in both row orders} -body {
    lmap length {1 2} {
        list [rounded [gmid::table_bias_point [gmid_case hand] $length 20] vgs] \
            [rounded [gmid::table_bias_point [gmid_case hand] $length 8] vgs]
    }
} -result {{0.2 0.5} {0.2 0.5}}

test gmid-above-peak {gm/Id 20.01 is just above the peak of 20} -body {
    gmid::table_bias_point [gmid_case hand] 1 20.01
} -returnCodes error -match glob -result {*gm/Id 20.01 is outside the range*from 8 to 20}

test gmid-below-least {gm/Id 7.99 is just below the least of 8} -body {
    gmid::table_bias_point [gmid_case hand] 2 7.99
} -returnCodes error -match glob -result {*gm/Id 7.99 is outside the range*from 8 to 20}

test gmid-no-length {a length the table does not hold is refused} -body {
    gmid::table_bias_point [gmid_case hand] 0.5 14
} -returnCodes error -match glob -result {*has no rows at l_um 0.5, it holds 1, 2}

# CURRENT DENSITY
test gmid-density {Id/W 3.162 uA/um gives back gm/Id 14} -body {
    list [format %.4g [gmid::table_density_gm_id [gmid_case hand] 1 3.16228e-6]] \
        [format %.4g [gmid::table_density_gm_id [gmid_case hand] 2 1e-7]] \
        [format %.4g [gmid::table_density_gm_id [gmid_case hand] 2 1e-4]]
} -result {14 20 8}

test gmid-density-above {Id/W just above the last row is refused} -body {
    gmid::table_density_gm_id [gmid_case hand] 1 1.01e-4
} -returnCodes error -match glob -result {*Id/W 1.01e-4 A/um is outside the range*}

test gmid-density-below {Id/W just below the density at the peak is refused} -body {
    gmid::table_density_gm_id [gmid_case hand] 2 9.9e-8
} -returnCodes error -match glob -result {*Id/W 9.9e-8 A/um is outside the range*}

# SWING
test gmid-swing {gm/gds falls 6 dB between 0.3 V and 0.2 V, rows in rising Vds order} -body {
    format %.5f [gmid::table_swing_vds [gmid_case swing] 0.13 16]
} -result 0.23365

test gmid-swing-reversed {the same rows in falling Vds order give the same Vds} -body {
    format %.5f [gmid::table_swing_vds [gmid_case swing] 0.13 20]
} -result 0.23365

test gmid-swing-greatest {of two crossings the one at the greater Vds counts} -body {
    format %.5f [gmid::table_swing_vds [gmid_case swing] 0.2 16]
} -result 0.34471

test gmid-swing-just-below {20.04 at 0.1 V is just past the 6 dB line} -body {
    format %.5f [gmid::table_swing_vds [gmid_case swing] 0.3 20]
} -result 0.10008

test gmid-swing-just-above {20.06 at 0.1 V is just short of the 6 dB line} -body {
    gmid::table_swing_vds [gmid_case swing] 0.2 20
} -returnCodes error -match glob -result {*does not fall 6 dB below its value at 0.6 V, down to Vds 0.1 V}

test gmid-swing-no-top {rows that end below 0.6 V are refused} -body {
    gmid::table_swing_vds [gmid_case swing] 0.3 16
} -returnCodes error -match glob -result {*end at Vds 0.5 V, not at 0.6 V}

test gmid-swing-no-target {a target the table does not hold is refused} -body {
    gmid::table_swing_vds [gmid_case swing] 0.13 18
} -returnCodes error -match glob -result {*has no rows at l_um/gm_id_target 0.13/18*}

# BROKEN TABLES
test gmid-missing {a table that is not there is refused} -body {
    gmid::table_bias_point [gmid_case absent] 1 14
} -returnCodes error -match glob -result {*there is no table *gmid_absent.csv}

test gmid-missing-device {a device with no tables is refused} -body {
    gmid::bias_point nokit_nmos mos_tt 27 1 15
} -returnCodes error -match glob -result {*there is no table *gmid_nokit_nmos_mos_tt_27.csv}

test gmid-garbled {a field that is not a number is refused} -body {
    gmid::table_bias_point [gmid_case garbled] 1 14
} -returnCodes error -match glob -result {*line 5 of *gmid_garbled.csv holds '3O' for gm_gds, which is not a number}

test gmid-short-line {a line with a field missing is refused} -body {
    gmid::table_bias_point [gmid_case short] 1 14
} -returnCodes error -match glob -result {*line 4 of *gmid_short.csv has 8 fields, not 9}

test gmid-zero-above-peak {an fT of zero above the peak is refused} -body {
    gmid::table_bias_point [gmid_case negative] 1 14
} -returnCodes error -match glob -result {*holds ft_hz 0 at Vgs 0.3 V above the gm/Id peak}

test gmid-wrong-kind {a gds table read as a gm/Id table is refused} -body {
    gmid::table_bias_point [gmid_case swing] 0.13 16
} -returnCodes error -match glob -result {*line 2 of *gmid_swing.csv is not the header*}

# COMMITTED TABLES
test gmid-tables-generated {every committed table says it is generated} -body {
    set unmarked {}
    set paths [glob -directory [file join $root study gmid tables] *.csv]
    foreach path $paths {
        set channel [open $path]
        set first [gets $channel]
        close $channel
        if {![string match "# generated by study/gmid/tables.tcl *, do not edit" $first]} {
            lappend unmarked [file tail $path]
        }
    }
    list [llength $paths] $unmarked
} -result {24 {}}

test gmid-tables-bias {every gm/Id table gives a bias point at gm/Id 15 at each length} -body {
    set count 0
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach corner {mos_tt mos_ss mos_ff} {
            foreach temperature {-40 27 125} {
                foreach length {0.13 0.2 0.3 0.5 1 2 4} {
                    gmid::bias_point $device $corner $temperature $length 15
                    incr count
                }
            }
        }
    }
    set count
} -result 126

test gmid-tables-swing {every gds table gives a swing Vds, but for the one target above the peak} -body {
    set refused {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach corner {mos_tt mos_ss mos_ff} {
            foreach length {0.13 0.2 0.3 0.5} {
                foreach target {16 20} {
                    if {[catch {gmid::swing_vds $device $corner 125 $length $target} message]} {
                        lappend refused "$device $corner $length $target"
                    } elseif {$message < 0.02 || $message > 0.6} {
                        lappend refused "$device $corner $length $target at $message V"
                    }
                }
            }
        }
    }
    set refused
} -result {{sg13_lv_pmos mos_ff 0.13 20}}

test gmid-tables-crosscheck {the table agrees with the single-transistor deck of study/gmid/crosscheck.cir} -body {
    set point [gmid::bias_point sg13_lv_nmos mos_tt 27 1 15]
    list [expr {abs([dict get $point vgs] - 0.3007) < 0.001}] \
        [expr {abs([dict get $point id_per_w] / 1.8346e-6 - 1) < 0.02}]
} -result {1 1}
