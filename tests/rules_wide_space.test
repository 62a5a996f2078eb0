namespace eval wide {
    variable script [file join $::root rules wide_space.py]
    variable folder [file join $::root build test rules wide]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

    # Expected rule per planted case, "clean" where the pair meets every wide-line rule.
    variable expected {
        m1_space_220 clean
        m1_space_215 M1.e
        m1_width_300 clean
        m1_width_305 M1.e
        m1_run_1000 clean
        m1_run_1005 M1.e
        m1_wider_left M1.e
        m1_wider_right M1.e
        m1_both_wide M1.e
        m1_narrow_left clean
        m1_narrow_right clean
        m1_very_wide_10000 clean
        m1_very_wide_10005 M1.f
        m1_very_wide_right M1.f
        m1_very_run_10000 clean
        m1_very_run_10005 M1.f
        m1_very_space_600 clean
        m1_very_space_595 M1.f
        m2_space_240 clean
        m2_space_235 M2.e
        m2_width_390 clean
        m2_width_395 M2.e
        m2_run_1000 clean
        m2_run_1005 M2.e
        m5_space_240 clean
        m5_space_235 M5.e
        m5_width_390 clean
        m5_width_395 M5.e
        m5_wider_right M5.e
        m5_very_wide_10000 clean
        m5_very_wide_10005 M5.f
        tm2_space_5000 clean
        tm2_space_4995 TM2.bR
        tm2_width_5000 clean
        tm2_width_5005 TM2.bR
        tm2_wider_right TM2.bR
        tm2_run_50000 clean
        tm2_run_50005 TM2.bR
        m1_diagonal_space_2100 M1.e
        m1_diagonal_space_2298 clean
        m1_diagonal_space_2199 M1.e
        m1_diagonal_space_2206 clean
        m1_diagonal_width_2998 clean
        m1_diagonal_width_3005 M1.e
        m1_diagonal_run_9998 clean
        m1_diagonal_run_10012 M1.e
        m1_diagonal_leaving clean
        m2_diagonal_space_2347 M2.e
        m2_diagonal_space_2453 clean
        m2_diagonal_space_2397 M2.e
        m2_diagonal_space_2404 clean
        m2_diagonal_width_3896 clean
        m2_diagonal_width_3903 M2.e
    }
}

proc wide::draw {} {
    variable python
    variable folder
    exec $python [file join $::root tests cases rules_wide_cases.py] $folder 2>@1
}

# Exit code and the rules named on the violation lines, or "clean".
proc wide::judge {gds cell} {
    variable python
    variable script
    set status [catch {exec $python $script $gds $cell 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set rules {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) (Metal\d|TopMetal2) at } $line -> rule]} {
            lappend rules $rule
        }
    }
    return [list $code [expr {$rules eq "" ? "clean" : $rules}]]
}

proc wide::case {name} {
    variable folder
    return [judge [file join $folder $name.gds] $name]
}

# PLANTED CASES
test rules-wide-drawn {the planted cases are drawn} -body {
    catch wide::draw output
    file exists [file join $wide::folder m1_space_215.gds]
} -result 1

foreach {name rule} $wide::expected {
    test rules-wide-$name "wide-line spacing on $name gives $rule" -body {
        wide::case $name
    } -result [list [expr {$rule eq "clean" ? 0 : 1}] $rule]
}

test rules-wide-count {the closing line counts the one violation of m1_space_215} -body {
    catch {exec $wide::python $wide::script [file join $wide::folder m1_space_215.gds] m1_space_215} output
    lsearch -inline -all [split $output "\n"] {wide_space:*}
} -result {{wide_space: m1_space_215, 1 violation}}

test rules-wide-diagonal-across {the space between 45-degree lines is measured across them} -body {
    catch {exec $wide::python $wide::script [file join $wide::folder m1_diagonal_space_2199.gds] m1_diagonal_space_2199} output
    regexp -inline {space [0-9.]+ um, run [0-9.]+ um} $output
} -result {{space 0.2199 um, run 2.3186 um}}

# INPUTS IT CANNOT JUDGE
test rules-wide-missing-file {a missing layout cannot be judged} -body {
    wide::judge [file join $wide::folder no_such_layout.gds] m1_space_220
} -result {2 clean}

test rules-wide-garbled {a garbled stream file cannot be judged} -body {
    wide::judge [file join $wide::folder garbled.gds] garbled
} -result {2 clean}

test rules-wide-unknown-cell {a cell that is not in the layout cannot be judged} -body {
    wide::judge [file join $wide::folder m1_space_215.gds] nocell
} -result {2 clean}

test rules-wide-no-kit {without the kit's layer map and rule values nothing is judged} -body {
    set status [catch {exec env PDK_ROOT=[file join $wide::folder nokit] $wide::python $wide::script [file join $wide::folder m1_space_215.gds] m1_space_215} output options]
    lindex [dict get $options -errorcode] end
} -result 2

test rules-wide-no-metal {a cell with no metal on the checked layers cannot be judged} -body {
    wide::case no_metal
} -result {2 clean}

test rules-wide-angle-30 {an edge at 30 degrees cannot be judged} -body {
    wide::case m1_angle_30
} -result {2 clean}

test rules-wide-angle-30-reason {the check gives the edge at 30 degrees as its reason} -body {
    catch {exec $wide::python $wide::script [file join $wide::folder m1_angle_30.gds] m1_angle_30} output
    string match {*cannot judge, Metal1 of m1_angle_30 has an edge neither on the axes nor at 45 degrees*} $output
} -result 1
