source [file join $::root xschem rows.tcl]
source [file join $::root tests cases rowplan_small.tcl]

# The small plan with one device or row replaced
proc rowplan_with {devices rows} {
    set all $::small_devices
    foreach device $devices {
        set index [lsearch -index 0 $all [lindex $device 0]]
        if {$index < 0} {
            lappend all $device
        } else {
            lset all $index $device
        }
    }
    set plan $::small_rows
    foreach row $rows {
        set index [lsearch -index 0 $plan [lindex $row 0]]
        if {$index < 0} {
            lappend plan $row
        } else {
            lset plan $index $row
        }
    }
    return [rowplan::problems $all $plan]
}

# OP-AMP
test rowplan-opamp {every device of the op-amp sits in one row of its plan, with its dummies on real nets} -body {
    source [file join $root xschem opamp_devices.tcl]
    rowplan::problems $devices $rows
} -result {}

test rowplan-opamp-dummies {the op-amp's dummies are the plan's, and none sits on fa, fb or o1} -body {
    source [file join $root xschem opamp_devices.tcl]
    set listed [lsort [concat {*}[lmap row $rows {lindex $row 3}]]]
    set drawn [lsort [lmap device $devices {expr {[rowplan::is_dummy $device] ? [lindex $device 0] : [continue]}}]]
    list [llength $listed] [expr {$listed eq $drawn}]
} -result {12 1}

# SMALL PLAN
test rowplan-small {the small plan has no problem} -body {
    rowplan_with {} {}
} -result {}

test rowplan-odd-fingers {a device of three fingers is odd and its run ends on a drain} -body {
    rowplan_with {{MC nmos {o1 IBIAS s10 VSS} 6u 0.3u 3}} {{cascode {A MC} {AAA} {}}}
} -result {{cascode: pattern AAA has a run of 3 fingers of A, which would end on a drain} {MC has an odd finger count, 3}}

test rowplan-dummy-on-signal {a dummy at the end of the cascode row sits on o1} -body {
    rowplan_with {{MD7 nmos {o1 VSS o1 VSS} 2u 0.3u 1}} {{cascode {A MC} {AAD} {MD7}}}
} -result {{cascode: dummy MD7 sits on o1, not on the row's source s10} {cascode: dummy MD7 sits on o1}}

test rowplan-missing-dummy {a dummy finger drawn in the pattern but not in the device list} -body {
    rowplan_with {} {{mirror {A MA B MB} {DBBAABBD} {MD5}}}
} -result {{mirror: the patterns hold 2 dummy fingers and the row lists 1 dummies} {MD6 is in no row}}

test rowplan-off-centroid {one finger pair moved one place off the centre, in both orders} -body {
    list [rowplan_with {} {{mirror {A MA B MB} {DAABBBBD} {MD5 MD6}}}] \
        [rowplan_with {} {{mirror {A MA B MB} {DBBBBAAD} {MD5 MD6}}}]
} -result {{{mirror: MB is off the centroid of MA}} {{mirror: MB is off the centroid of MA}}}

test rowplan-pair-rows {a pair with all of M1 in the upper row is off the centroid in y} -body {
    rowplan_with {} {{pair {A M1 B M2} {DAAAAD DBBBBD} {MD1 MD2 MD3 MD4}}}
} -result {{pair: M2 is off the centroid of M1}}

test rowplan-finger-count {the patterns draw two fingers fewer than the device has} -body {
    rowplan_with {} {{mirror {A MA B MB} {DBAABD} {MD5 MD6}}}
} -result {{mirror: pattern DBAABD has a run of 1 fingers of B, which would end on a drain} {mirror: MB has 4 fingers and the patterns draw 2}}

test rowplan-sizes {a dummy of another length than its row} -body {
    rowplan_with {{MD6 nmos {VSS VSS VSS VSS} 4u 1u 1}} {}
} -result {{mirror: its fingers are not all of one kind, length and width (MA, MD6)}}

test rowplan-sources {two devices on different sources cannot share a row} -body {
    rowplan_with {{MB nmos {tail nb s9 VSS} 16u 2u 4}} {}
} -result {{mirror: its devices do not share one source net (VSS, s9)}}

test rowplan-dummy-rail {a dummy with its gate on a bias net is not off} -body {
    rowplan_with {{MD5 nmos {VSS nb VSS VSS} 4u 2u 1}} {}
} -result {{mirror: dummy MD5 has its gate or body off the VSS rail}}

test rowplan-no-row {a device in no row, and one in two} -body {
    list [rowplan_with {{ME nmos {x nb VSS VSS} 8u 2u 2}} {}] \
        [rowplan_with {} {{second {A MC} {AA} {}}}]
} -result {{{ME is in no row}} {{second: MC is also in row cascode}}}

test rowplan-unknown {a row that names a device that is not in the list} -body {
    rowplan_with {} {{cascode {A MX} {AA} {}}}
} -result {{cascode: MX is not in the device list} {cascode: pattern AA has letter A of no device} {MC is in no row}}

test rowplan-garbled-size {a width that is no size in microns fails} -body {
    rowplan_with {{MA nmos {nb nb VSS VSS} 8 2u 2}} {}
} -returnCodes error -result {rowplan: '8' is not a size in microns}
