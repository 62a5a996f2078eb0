source [file join $::root study parasitics allowance.tcl]

proc allowance_case {name} {
    return [file join $::root tests cases allowance_$name]
}

proc allowance_text {name} {
    set channel [open [allowance_case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist with the allowance of a case file, and the lines it added
proc allowance_added {name} {
    set text [allowance::netlist [allowance_text netlist.spice] opamp [allowance::read_file [allowance_case $name]] $name]
    return [lsearch -all -inline [split $text \n] Callowance_*]
}

# ALLOWANCE FILE
test allowance-good {each node and its capacitance, in farads, in the file's order} -body {
    lmap entry [allowance::read_file [allowance_case good.txt]] {
        lassign $entry node value farads
        list $node $value [format %.3g $farads]
    }
} -result {{fa 30f 3e-14} {FB 30e-15 3e-14} {o1 0.05p 5e-14} {OUT 1p 1e-12}}

test allowance-missing-file {a missing allowance file fails with its name} -body {
    allowance::read_file [allowance_case nofile.txt]
} -returnCodes error -match glob -result {allowance: no allowance file *allowance_nofile.txt}

test allowance-garbled-value {a value that is no capacitance fails with its line} -body {
    allowance::read_file [allowance_case garbled_value.txt]
} -returnCodes error -match glob -result {allowance: line 2 of *: '30ff' is not a capacitance}

test allowance-missing-value {a node with no value fails} -body {
    allowance::read_file [allowance_case missing_value.txt]
} -returnCodes error -match glob -result {allowance: line 2 of * is not a node and a capacitance: fb}

test allowance-past-limit {1.001 pF is past the 1 pF that an allowance may hold} -body {
    allowance::read_file [allowance_case past_limit.txt]
} -returnCodes error -match glob -result {allowance: line 2 of *: 1.001p is outside 0 to 1 pF}

test allowance-negative {a negative capacitance fails} -body {
    allowance::read_file [allowance_case negative.txt]
} -returnCodes error -match glob -result {allowance: line 2 of *: '-1f' is not a capacitance}

test allowance-twice {a node listed twice, in another case, fails} -body {
    allowance::read_file [allowance_case twice.txt]
} -returnCodes error -match glob -result {allowance: line 2 of *: FA is listed twice}

test allowance-empty {a file that lists no node fails} -body {
    allowance::read_file [allowance_case empty.txt]
} -returnCodes error -match glob -result {allowance: * lists no node}

test allowance-zero {zero is no allowance} -body {
    allowance::farads 0f {the test}
} -returnCodes error -result {allowance: the test: 0f is outside 0 to 1 pF}

# NETLIST
test allowance-nodes {the op-amp's nodes from MOS, X, R and C lines, with a continued line, and not the other cell's} -body {
    lsort [allowance::nodes [allowance::subcircuit [allowance_text netlist.spice] opamp]]
} -result {fa fb ibias inn inp nz o1 out tail vdd vss}

test allowance-inner {the inner nodes leave the ports out} -body {
    allowance::inner [allowance_text netlist.spice] opamp
} -result {fa fb nz o1 tail}

test allowance-added {one capacitor to VSS for each entry, inside the op-amp} -body {
    allowance_added good.txt
} -result {{Callowance_fa fa VSS 30f} {Callowance_FB FB VSS 30e-15} {Callowance_o1 o1 VSS 0.05p} {Callowance_OUT OUT VSS 1p}}

test allowance-inside {the capacitors come before the op-amp's .ends and the other cell is left alone} -body {
    set text [allowance::netlist [allowance_text netlist.spice] opamp [allowance::read_file [allowance_case good.txt]] good]
    set lines [split $text \n]
    list [expr {[lsearch $lines .ends] - [lsearch $lines {Callowance_OUT*}]}] [lrange $lines end-2 end]
} -result {1 {{R1 a b 1k} .ends {}}}

test allowance-unknown-node {a node that is not in the op-amp fails with its name} -body {
    allowance_added unknown_node.txt
} -returnCodes error -result {allowance: node g6 of unknown_node.txt is not in opamp}

test allowance-other-cell {a node of another subcircuit is not the op-amp's} -body {
    allowance_added other_cell.txt
} -returnCodes error -result {allowance: node b of other_cell.txt is not in opamp}

test allowance-unread-line {a netlist line of a kind the script does not read fails} -body {
    allowance::nodes [allowance::subcircuit [allowance_text unread_line.spice] opamp]
} -returnCodes error -match glob -result {allowance: the netlist line 'Q1 fb tail VSS npn' is *}

test allowance-no-end {a subcircuit with no .ends fails} -body {
    allowance::netlist [allowance_text no_end.spice] opamp [allowance::read_file [allowance_case good.txt]] good
} -returnCodes error -result {allowance: the netlist holds no complete subcircuit opamp}

# RUN
test allowance-run-missing-file {a run with a missing allowance file fails before any simulation} -body {
    allowance::main [list [allowance_case nofile.txt] ac fast --netlist [allowance_case netlist.spice] --name test_missing]
} -returnCodes error -match glob -result {allowance: no allowance file *}

test allowance-run-condition {a condition that is not one of the seven fails} -body {
    allowance::main [list [allowance_case good.txt] ac fast_cold]
} -returnCodes error -match glob -result {allowance: fast_cold is not one of the conditions *}

test allowance-run-netlist {a missing netlist fails} -body {
    allowance::main [list [allowance_case good.txt] ac fast --netlist [allowance_case nonetlist.spice] --name test_netlist]
} -returnCodes error -match glob -result {allowance: no netlist *allowance_nonetlist.spice}

test allowance-run-arguments {a run with too few arguments fails with the usage} -body {
    allowance::main [list [allowance_case good.txt] ac]
} -returnCodes error -match glob -result {usage: *}

# RESULTS
source [file join $::root study parasitics report.tcl]

proc parasitics_case {name} {
    return [file join $::root tests cases parasitics_$name]
}

proc parasitics_review {name} {
    return [parasitics::read_run [parasitics_case $name] [parasitics::review_run typical]]
}

proc parasitics_bare {} {
    set bare {}
    foreach condition {fast slow_cold} {
        dict set bare $condition [sizing::read_result [parasitics_case bare_$condition.txt] ac $condition]
    }
    return $bare
}

proc parasitics_limits {} {
    return [sizing::read_limits [file join $::root signoff opamp.limits.toml]]
}

test parasitics-missing-file {a missing result file fails with its name and run} -body {
    parasitics_review nofile.txt
} -returnCodes error -match glob -result {parasitics: there is no result file *parasitics_nofile.txt for the ac run at typical}

test parasitics-garbled-line {a line of signoff's output that the reader does not know fails with its number} -body {
    parasitics_review garbled.txt
} -returnCodes error -match glob -result {sizing: line 4 of *parasitics_garbled.txt is not understood: row phase_margin, missed on the schematic 42.7456 deg (at least 55) at typical}

test parasitics-wrong-command {a first line of another run fails} -body {
    parasitics_review wrong_command.txt
} -returnCodes error -match glob -result {parasitics: line 1 of *parasitics_wrong_command.txt is '* --name review_fast', not '* --name review_typical'}

test parasitics-wrong-signoff {a second line with another signoff configuration fails} -body {
    parasitics_review wrong_signoff.txt
} -returnCodes error -match glob -result {parasitics: line 2 of *parasitics_wrong_signoff.txt is 'allowance: signoff sim signoff/opamp.toml *', not 'allowance: signoff sim study/crossings/crossings.toml *'}

test parasitics-missing-figure {a run that prints no PM fails when the reproduction asks for it} -body {
    parasitics::reproduce [parasitics_review no_figure.txt] typical
} -returnCodes error -match glob -result {parasitics: *parasitics_no_figure.txt has no figure pm_deg}

# REPRODUCTION
test parasitics-reproduction-past {43.701 deg against the review's 42.7 deg is 1.001 deg off, a miss} -body {
    set found [parasitics::reproduce [parasitics_review reproduction_past.txt] typical]
    list [format %.3f [dict get $found pm_difference]] [dict get $found within]
} -result {1.001 0}

test parasitics-reproduction-inside {41.7 deg is exactly 1 deg under the review's 42.7 deg and reproduces it} -body {
    set found [parasitics::reproduce [parasitics_review reproduction_inside.txt] typical]
    list [format %.3f [dict get $found pm_difference]] [dict get $found within]
} -result {-1.000 1}

test parasitics-reproduction-reported {a miss is a row and a sentence of the note, not an error} -body {
    set found [dict create typical [parasitics::reproduce [parasitics_review reproduction_past.txt] typical]]
    set text [parasitics::reproduction_section $found typical]
    list [regexp {\| typical \| 37.9 \| 37.91 \| \+0.01 \| 42.7 \| 43.70 \| \+1.00 \| no \|} $text] \
        [regexp {misses the review's by more than 1 deg at typical \(\+1.001 deg\)} $text]
} -result {1 1}

test parasitics-reproduction-unreviewed {a condition the review gave no figure for is not judged} -body {
    set result [dict create path none failure "" figures {ugf_mhz {59.1 59.1 {}} pm_deg {43.9 43.9 {}}}]
    set found [parasitics::reproduce $result fast_slow_passives]
    list [dict get $found pm] [dict get $found review_pm] [dict get $found within]
} -result {43.9 {} {}}

# GRADES
test parasitics-verdict {0.81 V of swing is marginal at a sign-off corner and meets the limit at a crossing} -body {
    set spec [sizing::spec_of [parasitics_limits] dcsweep swing_vpp]
    list [parasitics::verdict $spec slow {status met value 0.81}] [parasitics::verdict $spec fast_hot_low {status met value 0.81}] \
        [parasitics::verdict $spec slow {status missed value 0.79}] [parasitics::verdict $spec slow_cold {status missed value 0.79}]
} -result {marginal met fail missed}

# SENSITIVITY
# In the first case fa loses 2 deg at fast and o1 1 deg, and at slow_cold the other way round. The second
# case swaps the two nodes, so only a sort by the loss at fast gives both orders.
test parasitics-sensitivity-first {fa loses more at fast and comes first, though o1 loses more at slow_cold} -body {
    set losses [parasitics::read_sensitivity [parasitics_case sensitivity_first] {fa o1} {fast slow_cold} [parasitics_bare]]
    list [parasitics::ranked $losses] [format %.2f [dict get $losses fa fast pm]] [format %.3f [dict get $losses fa fast ugf]] \
        [format %.2f [dict get $losses o1 slow_cold pm]]
} -result {{fa o1} 2.00 0.161 2.00}

test parasitics-sensitivity-second {o1 loses more at fast and comes before fa} -body {
    set losses [parasitics::read_sensitivity [parasitics_case sensitivity_second] {fa o1} {fast slow_cold} [parasitics_bare]]
    list [parasitics::ranked $losses] [format %.2f [dict get $losses o1 fast pm]] [format %.2f [dict get $losses fa slow_cold pm]]
} -result {{o1 fa} 2.00 2.00}

test parasitics-sensitivity-other-design {a run whose gain is not the bare run's fails} -body {
    set bare [parasitics_bare]
    parasitics::read_sensitivity [parasitics_case sensitivity_first] {fa} {fast} [dict create fast [dict get $bare slow_cold]]
} -returnCodes error -match glob -result {parasitics: *fast_fa.txt has gain_db 71.972 and *parasitics_bare_slow_cold.txt 69.17, so they are not runs of one design}

test parasitics-sensitivity-stray {a result of a net that is not inner fails} -body {
    parasitics::check_sensitivity_files [parasitics_case sensitivity_first] {fa} {fast slow_cold}
} -returnCodes error -match glob -result {parasitics: *fast_o1.txt is no sensitivity run of an inner net at fast or slow_cold}

test parasitics-inner-nets {the inner nets are every device's and passive's nets but the ports, in lower case} -body {
    set design {devices {M1 {drain fb gate INP source tail body VSS}} passives {CC1 {nets {nz OUT}}}}
    parasitics::inner_nets $design {INP ipin OUT opin VSS iopin}
} -result {fb nz tail}

# TEMPLATE
test parasitics-allowance-directive {a line @allowance opamp@ becomes the rows at the seven conditions and the spread at fast} -body {
    set lines [split [sizing::attempts_document [parasitics_case template.md.in] [parasitics_limits]] \n]
    list [lsearch -inline -glob $lines {| phase_margin *}] [lsearch -inline -glob $lines {| fast | 50 *}] \
        [llength [lsearch -all -glob $lines {| * (binding) | *}]] [llength [lsearch -all -glob $lines {| settling (stretch) | *}]] \
        [llength [lsearch -all -glob $lines *@*]]
} -result {{| phase_margin (binding) | ac | at least 55 deg | 82.28 pass | 85.33 pass | 74.49 pass | 88.66 met | 73.75 met | 74.01 met | 79.47 met |} {| fast | 50 | 67.96 deg | 79.54 deg | 2.22 deg | 79.2 uW | 94.89 uW | 3.14 uW | none |} 7 1 0}

test parasitics-allowance-directive-missing {a line @allowance for results that are not there fails} -body {
    sizing::attempts_document [parasitics_case template_missing.md.in] [parasitics_limits]
} -returnCodes error -match glob -result {parasitics: there is no result folder *study/parasitics/results/nothing}

# COMMITTED DOCUMENT
test parasitics-document {regenerating doc/parasitics.md gives the committed file} -body {
    set folder [file join $::root build test parasitics]
    file delete -force $folder
    set made [sizing::slurp [parasitics::write_document $folder] document]
    set committed [sizing::slurp [file join $::root doc parasitics.md] document]
    list [expr {$made eq $committed}] [string match "Generated by study/parasitics/report.tcl*, do not edit.*" $committed]
} -result {1 1}
