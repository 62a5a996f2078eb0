namespace eval lub {
    variable script [file join $::root rules lu_b.py]
    variable folder [file join $::root build test rules]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}

proc lub::draw {} {
    variable python
    variable folder
    exec $python [file join $::root tests cases rules_lu_b_cases.py] $folder 2>@1
}

# Exit code, violation lines and the largest distance of the closing line.
proc lub::judge {gds cell} {
    variable python
    variable script
    set status [catch {exec $python $script $gds $cell 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set lines 0
    set largest unread
    foreach line [split $output "\n"] {
        if {[string match "LU.b N+ Activ at *" $line]} {
            incr lines
        }
        regexp {^LU\.b: \d+ violations? in \S+, .*largest distance (\S+)} $line -> largest
    }
    return [list $code $lines $largest]
}

proc lub::case {name} {
    variable folder
    return [judge [file join $folder $name.gds] $name]
}

# PLANTED CASES
test lub-limit {N+ at 20.0 um from a tie passes and at 20.005 um fails} -setup lub::draw -body {
    list [lub::case lub_at_limit] [lub::case lub_past_limit]
} -result {{0 0 20.000} {1 1 20.005}}

test lub-diagonal {a corner at 19.9995 um passes and at 20.005 um fails} -setup lub::draw -body {
    list [lub::case lub_diagonal_inside] [lub::case lub_diagonal_beyond]
} -result {{0 0 20.000} {1 1 20.005}}

test lub-partly-beyond {an N+ area that only starts inside the 20 um reach fails} -setup lub::draw -body {
    lub::case lub_partly_beyond
} -result {1 1 40.000}

test lub-in-nwell {N+ inside NWell is not counted} -setup lub::draw -body {
    lub::case lub_in_nwell
} -result {0 0 6.000}

test lub-tie-in-nwell {pSD Activ inside NWell is not a tie} -setup lub::draw -body {
    lub::case lub_tie_in_nwell
} -result {1 1 none}

test lub-tie-without-metal {a tie with no Metal1 on its contact is not a tie} -setup lub::draw -body {
    lub::case lub_tie_without_metal
} -result {1 1 none}

test lub-largest-clean {the larger distance is found in both drawing orders} -setup lub::draw -body {
    list [lub::case lub_near_first] [lub::case lub_far_first]
} -result {{0 0 15.000} {0 0 15.000}}

test lub-largest-beyond {two areas beyond the reach are both flagged in both orders} -setup lub::draw -body {
    list [lub::case lub_beyond_near_first] [lub::case lub_beyond_far_first]
} -result {{1 2 30.000} {1 2 30.000}}

test lub-no-diffusion {a layout with no Activ is clean} -setup lub::draw -body {
    lub::case lub_no_diffusion
} -result {0 0 none}

# UNJUDGED INPUTS
test lub-missing-file {a missing layout cannot be judged} -body {
    lub::judge [file join $lub::folder lub_missing.gds] lub_missing
} -result {2 0 unread}

test lub-garbled {a garbled layout cannot be judged} -setup lub::draw -body {
    lub::case lub_garbled
} -result {2 0 unread}

test lub-unknown-cell {a cell the layout does not hold cannot be judged} -setup lub::draw -body {
    lub::judge [file join $lub::folder lub_at_limit.gds] no_such_cell
} -result {2 0 unread}

test lub-no-tie-layers {N+ in a layout without pSD, Cont or Metal1 has no tie} -setup lub::draw -body {
    lub::case lub_no_psd_layer
} -result {1 1 none}

test lub-no-kit {without the kit's layer file nothing is judged} -setup lub::draw -body {
    set kit $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $lub::folder nokit]
    lub::case lub_at_limit
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -result {2 0 unread}

# RING DELETED
# The patch deletes the guard ring on a copy of the library, and mirror_n is built from the
# copy in its own Magic, so the product files and the cells this Magic has loaded stay as they were.
test lub-ring-deleted {mirror_n built without its guard ring is flagged} -setup {
    set copy [file join [pwd] lub_ring_deleted]
    file delete -force $copy
    file mkdir [file join $copy lib] [file join $copy cells]
    file copy [file join $root lib ardmesh] [file join $copy lib ardmesh]
    file copy [file join $root cells mirror_n.tcl] [file join $copy cells mirror_n.tcl]
    set here [pwd]
} -body {
    exec patch -s -p1 -d $copy < [file join $root tests cases rules_ring_deleted.patch]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    cd $copy
    exec env MAGIC_SCRIPT=cells/mirror_n.tcl magic -dnull -noconsole -rcfile $rc \
        [file join $root tools magic_run.tcl] < /dev/null > [file join $copy magic.log] 2>@1
    lub::judge [file join $copy build gds mirror_n.gds] mirror_n
} -cleanup {
    cd $here
} -result {1 1 none}
