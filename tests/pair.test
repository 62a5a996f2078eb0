namespace eval pair {
    variable drawn {}
    variable judged {}
}

proc pair::draw {cell args} {
    variable drawn
    set settings [dict merge {-type sg13_lv_nmos -w 1.0 -l 0.5 -fingers 8 -drains {DA DB} -gates {GA GB} -source S -rail R} $args]
    set pair [ardmesh::diff_pair $cell {*}$settings]
    lappend drawn $cell
    return $pair
}

proc pair::nothing_drawn {cell} {
    return [expr {![drawn $cell] && ![drawn ${cell}_upper] && ![drawn ${cell}_lower]}]
}

# EXTRACTION
# The rows are subcells, so a pair is flattened before its extraction is read. The flat cell
# is also where each net's wiring is selected and measured.
proc pair::flat {cell} {
    load $cell -silent
    flatten ${cell}_flat
    set devices [extracted_devices ${cell}_flat]
    set channel [open ${cell}_flat.ext]
    set text [read $channel]
    close $channel
    return [dict create cell ${cell}_flat devices $devices nodes [nodes ${cell}_flat $text]]
}

proc pair::nodes {cell text} {
    set nodes {}
    set unit {}
    foreach line [split $text "\n"] {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} {
            set unit [expr {$scale / 100.0}]
            continue
        }
        if {![string match "node *" $line]} continue
        if {$unit eq ""} {
            error "pair::nodes: $cell.ext has no scale line before its nodes"
        }
        if {![regexp {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) (\S+)} $line -> name x y type]} {
            error "pair::nodes: a node line cannot be read: $line"
        }
        dict set nodes $name [dict create x [expr {$x * $unit}] y [expr {$y * $unit}] type $type]
    }
    if {$nodes eq ""} {
        error "pair::nodes: $cell.ext holds no node"
    }
    return $nodes
}

# The two matched devices and their nets, told apart by their terminals as in device_groups.
proc pair::devices {groups} {
    set matched [dict remove $groups dummy]
    if {[dict size $matched] != 2} {
        error "pair::devices: [dict size $matched] matched devices instead of two"
    }
    lassign [dict keys $matched] a b
    set common {}
    foreach net [lrange $a 1 end] {
        if {$net in [lrange $b 1 end]} {
            lappend common $net
        }
    }
    if {[llength [lsort -unique $common]] != 1} {
        error "pair::devices: the two devices share [llength [lsort -unique $common]] diffusion nets instead of one source"
    }
    set source [lindex $common 0]
    set result [dict create source $source]
    foreach key [list $a $b] letter {A B} {
        set drain [lsearch -inline -exact -not [lrange $key 1 end] $source]
        dict set result $letter [dict create gate [lindex $key 0] drain $drain fingers [llength [dict get $matched $key]]]
    }
    return $result
}

# ROW ENDS
# Devices are sorted into rows by their y, and each row in x. A row passes when its first and
# last devices are dummies with both ends on the source.
proc pair::row_ends {devices source} {
    set rows {}
    foreach device $devices {
        dict lappend rows [format %.4f [dict get $device y]] $device
    }
    set verdicts {}
    foreach y [lsort -real [dict keys $rows]] {
        set row [ordered_by_x [dict get $rows $y]]
        set ends {}
        foreach device [list [lindex $row 0] [lindex $row end]] {
            lappend ends [expr {[dict get $device ends] eq [list $source $source]}]
        }
        lappend verdicts $ends
    }
    return $verdicts
}

# WIRING
# A net's wiring is what Magic selects as connected to one of its points, saved and read back
# from the saved paint. Areas are in Magic's internal units squared. A layer outside the lists
# below stops the measurement, since it could carry wiring that the figures leave out.
namespace eval pair {
    variable metal1_layers {metal1 via1 polycont ndiffc pdiffc psubdiffcont nsubdiffcont}
    variable metal2_layers {metal2 via1}
    variable other_layers {poly nmos pmos ndiff pdiff psubdiff nsubdiff nwell}
}

proc pair::wiring {flat net} {
    set nodes [dict get $flat nodes]
    if {![dict exists $nodes $net]} {
        error "pair::wiring: net $net is not in the extraction of [dict get $flat cell]"
    }
    set node [dict get $nodes $net]
    load [dict get $flat cell] -silent
    set x [format %.3f [dict get $node x]]
    set y [format %.3f [dict get $node y]]
    box values ${x}um ${y}um ${x}um ${y}um
    select clear
    select net [dict get $node type]
    set saved selected_[string map {# _ / _} $net]
    file delete $saved.mag

    # After an extraction Magic reports every saved selection but the first as out of date,
    # unless the selection cell's timestamp is cleared.
    cellname timestamp __SELECT__ 0
    select save $saved
    select clear
    if {![file exists $saved.mag]} {
        error "pair::wiring: the selection of net $net was not saved"
    }
    set channel [open $saved.mag]
    set text [read $channel]
    close $channel
    return [saved_wiring $net $text]
}

proc pair::saved_wiring {net text} {
    variable metal1_layers
    variable metal2_layers
    variable other_layers
    set metal1 0
    set metal2 0
    set vias {}
    set layer {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer ni [concat $metal1_layers $metal2_layers $other_layers {checkpaint labels properties end}]} {
                error "pair::wiring: net $net holds $layer, which the wiring figures do not cover"
            }
            continue
        }
        if {$layer in {checkpaint labels properties end}} continue
        if {$layer eq ""} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "pair::wiring: a line of net $net cannot be read: $line"
        }
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$layer in $metal1_layers} {
            incr metal1 $area
        }
        if {$layer in $metal2_layers} {
            incr metal2 $area
        }
        if {$layer eq "via1"} {
            lappend vias [list $x0 $y0 $x1 $y1]
        }
    }
    set count [llength [touching_groups $vias]]
    if {$metal1 == 0 || $metal2 == 0 || $count == 0} {
        error "pair::wiring: net $net has no Metal1, Metal2 or via, so its selection read nothing"
    }
    return [dict create metal1 $metal1 metal2 $metal2 vias $count]
}

# Rectangles that touch are one via, since Magic may store one cut in several tiles.
proc pair::touching_groups {boxes} {
    set groups {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set merged [list $box]
        set kept {}
        foreach group $groups {
            set joins 0
            foreach other $group {
                lassign $other a0 b0 a1 b1
                if {$x0 <= $a1 && $a0 <= $x1 && $y0 <= $b1 && $b0 <= $y1} {
                    set joins 1
                    break
                }
            }
            if {$joins} {
                lappend merged {*}$group
            } else {
                lappend kept $group
            }
        }
        set groups [linsert $kept end $merged]
    }
    return $groups
}

proc pair::differences {a b} {
    set differ {}
    foreach key {metal1 metal2 vias} {
        if {![dict exists $a $key] || ![dict exists $b $key]} {
            error "pair::differences: a wiring without its $key figure"
        }
        if {[dict get $a $key] != [dict get $b $key]} {
            lappend differ $key
        }
    }
    return $differ
}

proc pair::judge {cell} {
    variable judged
    if {[dict exists $judged $cell]} {
        return [dict get $judged $cell]
    }
    set flat [flat $cell]
    set devices [dict get $flat devices]
    set groups [device_groups $devices]
    set nets [pair::devices $groups]
    set result [dict create centroids [centroids_agree $groups] \
        fingers [list [dict get $nets A fingers] [dict get $nets B fingers] [llength [dict get $groups dummy]]] \
        rows [row_ends $devices [dict get $nets source]]]
    foreach terminal {gate drain} {
        set a [wiring $flat [dict get $nets A $terminal]]
        set b [wiring $flat [dict get $nets B $terminal]]
        dict set result $terminal [differences $a $b]
    }
    dict set judged $cell $result
    return $result
}

# DRAWN PAIRS
test pair-eight {8 fingers a device share one centroid, end their rows on dummies on the source, and are wired alike} -body {
    pair::draw pair_eight -l 1.0
    pair::judge pair_eight
} -result {centroids 1 fingers {8 8 4} rows {{1 1} {1 1}} gate {} drain {}}

test pair-four {4 fingers a device, the smallest count} -body {
    set drawn [pair::draw pair_four -fingers 4]
    list [dict get $drawn patterns] [pair::judge pair_four]
} -result {{DAABBD DBBAAD} {centroids 1 fingers {4 4 4} rows {{1 1} {1 1}} gate {} drain {}}}

test pair-twelve {12 fingers a device, an odd number of units in each row} -body {
    set drawn [pair::draw pair_twelve -fingers 12 -l 0.13]
    list [dict get $drawn patterns] [pair::judge pair_twelve]
} -result {{DAABBBBAAAABBD DBBAAAABBBBAAD} {centroids 1 fingers {12 12 4} rows {{1 1} {1 1}} gate {} drain {}}}

test pair-pmos {a PMOS pair keeps its centroid and equal wiring} -body {
    pair::draw pair_pmos -type sg13_lv_pmos -w 2.0 -l 1.0 -rail VDD
    pair::judge pair_pmos
} -result {centroids 1 fingers {8 8 4} rows {{1 1} {1 1}} gate {} drain {}}

test pair-dummy-gates {the dummies' gates are on one net, apart from the pair's gates and source} -body {
    pair::draw pair_dummies
    set groups [device_groups [dict get [pair::flat pair_dummies] devices]]
    set nets [pair::devices $groups]
    set rails [lsort -unique [lmap device [dict get $groups dummy] {dict get $device gate}]]
    list [llength $rails] [expr {[lindex $rails 0] ni [list [dict get $nets A gate] [dict get $nets B gate] [dict get $nets source]]}]
} -result {1 1}

test pair-returned {the pair returns its size, bounding box and a pair of tracks for every net} -body {
    set drawn [pair::draw pair_returned]
    lassign [dict get $drawn bbox] x0 y0 x1 y1
    list [expr {abs($x1 - $x0 - [dict get $drawn width]) < 1e-9}] [expr {abs($y1 - $y0 - [dict get $drawn height]) < 1e-9}] \
        [lsort [dict keys [dict get $drawn terminals]]] [lsort -unique [lmap {net boxes} [dict get $drawn terminals] {llength $boxes}]]
} -result {1 1 {DA DB GA GB R S} 2}

# UNEQUAL WIRING
# The patch moves one of B's gate risers a step further out, on a copy of the library file.
# The original file is sourced again afterwards, whatever the test did.
test pair-unequal-caught {a pair whose gate wiring was made unequal is caught} -setup {
    set copy [file join [pwd] pair_unequal]
    file delete -force $copy
    file mkdir [file join $copy lib ardmesh]
    file copy [file join $root lib ardmesh pair.tcl] [file join $copy lib ardmesh pair.tcl]
} -body {
    exec patch -s -p1 -d $copy < [file join $root tests cases pair_unequal_wiring.patch]
    source [file join $copy lib ardmesh pair.tcl]
    pair::draw pair_unequal
    set judged [pair::judge pair_unequal]
    list [dict get $judged gate] [dict get $judged drain] [dict get $judged centroids]
} -cleanup {
    source [file join $root lib ardmesh pair.tcl]
} -result {metal2 {} 1}

test pair-differences {unequal wiring is found in both orders, and equal wiring passes} -body {
    set small {metal1 100 metal2 200 vias 10}
    set large {metal1 100 metal2 260 vias 11}
    list [pair::differences $small $small] [pair::differences $small $large] [pair::differences $large $small]
} -result {{} {metal2 vias} {metal2 vias}}

test pair-differences-missing {a wiring without a figure is refused} -body {
    refusal {pair::differences {metal1 100 metal2 200} {metal1 100 metal2 200 vias 10}}
} -match glob -result {*without its vias figure*}

test pair-wiring-unknown-layer {a net with metal the figures do not cover is refused} -body {
    refusal {pair::saved_wiring N "magic\n<< metal1 >>\nrect 0 0 10 10\n<< via2 >>\nrect 0 0 4 4\n<< end >>"}
} -match glob -result {*holds via2*}

test pair-wiring-garbled {a saved net with a line that cannot be read is refused} -body {
    refusal {pair::saved_wiring N "magic\n<< metal1 >>\nrect 0 0 10\n<< end >>"}
} -match glob -result {*cannot be read*}

test pair-wiring-empty {a net whose selection holds no metal is refused} -body {
    refusal {pair::saved_wiring N "magic\n<< checkpaint >>\nrect 0 0 10 10\n<< end >>"}
} -match glob -result {*read nothing*}

test pair-wiring-vias {touching via rectangles count as one via and apart as two} -body {
    set text "magic\n<< metal1 >>\nrect 0 0 100 100\n<< metal2 >>\nrect 0 0 100 100\n<< via1 >>\nrect 0 0 40 20\nrect 0 20 40 40\nrect 60 0 100 40\n<< end >>"
    dict get [pair::saved_wiring N $text] vias
} -result 2

test pair-wiring-absent-net {a net that is not in the extraction is refused} -body {
    pair::draw pair_absent
    refusal {pair::wiring [pair::flat pair_absent] no_such_net}
} -match glob -result {*net no_such_net is not in the extraction*}

# ROW END CHECK
proc pair::finger {x y gate ends} {
    return [dict create model sg13_lv_nmos x $x y $y l 0.5 w 1.0 gate $gate ends $ends]
}

test pair-row-end-device {a row that ends on a device finger fails, at either end} -body {
    set dummy_left [pair::finger 0.0 0.0 R {S S}]
    set a [pair::finger 1.0 0.0 GA {DA S}]
    set b [pair::finger 2.0 0.0 GB {DB S}]
    set dummy_right [pair::finger 3.0 0.0 R {S S}]
    list [pair::row_ends [list $dummy_left $a $b] S] [pair::row_ends [list $a $b $dummy_right] S] \
        [pair::row_ends [list $dummy_right $b $a $dummy_left] S]
} -result {{{1 0}} {{0 1}} {{1 1}}}

test pair-row-end-other-net {a row whose end dummy sits on another net than the source fails} -body {
    set rows [list [pair::finger 0.0 0.0 R {DA DA}] [pair::finger 1.0 0.0 GA {DA S}] [pair::finger 2.0 0.0 R {S S}] \
        [pair::finger 0.0 5.0 R {S S}] [pair::finger 1.0 5.0 GB {DB S}] [pair::finger 2.0 5.0 R {S S}]]
    pair::row_ends $rows S
} -result {{0 1} {1 1}}

test pair-one-device {an extraction with one matched device cannot be judged as a pair} -body {
    refusal {pair::devices [device_groups [list [pair::finger 0.0 0.0 R {S S}] [pair::finger 1.0 0.0 GA {DA S}]]]}
} -match glob -result {*1 matched devices instead of two*}

test pair-no-common-source {two devices with no shared source cannot be judged as a pair} -body {
    refusal {pair::devices [device_groups [list [pair::finger 1.0 0.0 GA {DA S1}] [pair::finger 2.0 0.0 GB {DB S2}]]]}
} -match glob -result {*share 0 diffusion nets*}

test pair-nodes-no-scale {an extraction without its scale line is refused} -body {
    refusal {pair::nodes broken "node \"a\" 1 1 0 0 ndif 0 0"}
} -match glob -result {*no scale line*}

test pair-nodes-garbled {a node line without its position is refused} -body {
    refusal {pair::nodes broken "scale 1000 1 0.5\nnode \"a\" 1 1 ndif"}
} -match glob -result {*node line cannot be read*}

test pair-nodes-empty {an extraction with no node is refused} -body {
    refusal {pair::nodes broken "scale 1000 1 0.5\n"}
} -match glob -result {*holds no node*}

# REFUSALS
test pair-fingers-four {4 fingers a device is the smallest count drawn} -body {
    dict get [pair::draw pair_f4 -fingers 4] fingers
} -result 4

test pair-fingers-six {6 fingers a device cannot be split over two rows and is refused} -body {
    list [refusal {pair::draw pair_f6 -fingers 6}] [pair::nothing_drawn pair_f6]
} -match glob -result {{*fingers = 6 per device cannot be split over two rows on a common centroid*multiples of 4*} 1}

test pair-fingers-two {2 fingers a device is refused} -body {
    list [refusal {pair::draw pair_f2 -fingers 2}] [pair::nothing_drawn pair_f2]
} -match glob -result {{*fingers = 2 per device cannot be split*} 1}

test pair-fingers-garbled {a finger count that is no whole number is refused} -body {
    list [refusal {pair::draw pair_f_half -fingers 8.0}] [refusal {pair::draw pair_f0 -fingers 0}] [pair::nothing_drawn pair_f0]
} -match glob -result {{*fingers = '8.0' is not a positive whole number*} {*fingers = '0' is not a positive*} 1}

test pair-length-minimum {0.13 um length is drawn} -body {
    dict get [pair::draw pair_l130 -fingers 4 -l 0.13] l
} -result 0.13

test pair-length-under {0.125 um length is refused and nothing is drawn} -body {
    list [refusal {pair::draw pair_l125 -l 0.125}] [pair::nothing_drawn pair_l125]
} -match glob -result {{*l = 0.125 um is under the minimum 0.13 um (Gat.a)*} 1}

test pair-width-minimum {0.3 um width is drawn} -body {
    dict get [pair::draw pair_w300 -fingers 4 -w 0.3] w
} -result 0.3

test pair-width-under {0.295 um width is refused and nothing is drawn} -body {
    list [refusal {pair::draw pair_w295 -w 0.295}] [pair::nothing_drawn pair_w295]
} -match glob -result {{*w = 0.295 um is under the minimum 0.3 um (Cnt.a + 2 Cnt.c*} 1}

test pair-width-on-grid {a width on the 5 nm grid is drawn} -body {
    dict get [pair::draw pair_w1005 -fingers 4 -w 1.005] w
} -result 1.005

test pair-width-off-grid {a width 2.5 nm off the grid is refused and nothing is drawn} -body {
    list [refusal {pair::draw pair_w10025 -w 1.0025}] [pair::nothing_drawn pair_w10025]
} -match glob -result {{*w = 1.0025 um is off the 0.005 um grid*} 1}

test pair-length-off-grid {a length 2.5 nm off the grid is refused and nothing is drawn} -body {
    list [refusal {pair::draw pair_l5025 -l 0.5025}] [pair::nothing_drawn pair_l5025]
} -match glob -result {{*l = 0.5025 um is off the 0.005 um grid*} 1}

test pair-length-on-grid {a length on the 5 nm grid is drawn} -body {
    dict get [pair::draw pair_l505 -fingers 4 -l 0.505] l
} -result 0.505

test pair-width-garbled {a width that is no number is refused} -body {
    list [refusal {pair::draw pair_wabc -w 1.0u}] [pair::nothing_drawn pair_wabc]
} -match glob -result {{*w = '1.0u' is not a number*} 1}

test pair-unknown-type {a device type the kit does not have is refused} -body {
    list [refusal {pair::draw pair_nokit -type nokit_pmos -rail VDD}] [pair::nothing_drawn pair_nokit]
} -match glob -result {{*device type 'nokit_pmos' is unknown*} 1}

test pair-drains-garbled {drains that are not two nets are refused} -body {
    list [refusal {pair::draw pair_d1 -drains {DA}}] [refusal {pair::draw pair_g3 -gates {GA GB GC}}] [pair::nothing_drawn pair_d1]
} -match glob -result {{*drains: 'DA' must be two nets*} {*gates: 'GA GB GC' must be two nets*} 1}

test pair-nets-repeated {a source that is also a drain is refused} -body {
    list [refusal {pair::draw pair_same -source DA}] [pair::nothing_drawn pair_same]
} -match glob -result {{*must be six different nets*} 1}

test pair-rail-empty {dummies with no off rail are refused} -body {
    list [refusal {pair::draw pair_norail -rail {}}] [pair::nothing_drawn pair_norail]
} -match glob -result {{*need a net each*} 1}

test pair-missing-option {a call without its source is refused} -body {
    refusal {ardmesh::diff_pair pair_nosource -type sg13_lv_nmos -w 1.0 -l 0.5 -fingers 8 -drains {DA DB} -gates {GA GB} -rail R}
} -match glob -result {*needs -source*}

test pair-unknown-option {an option the pair does not take is refused} -body {
    list [refusal {pair::draw pair_pattern -pattern DAABBD}] [pair::nothing_drawn pair_pattern]
} -match glob -result {{*diff_pair has no option -pattern*} 1}

test pair-drawn-twice {a pair whose cell is drawn already is refused before its rows are drawn} -body {
    pair::draw pair_twice -fingers 4
    list [refusal {pair::draw pair_twice -fingers 4}]
} -match glob -result {{*cell pair_twice is drawn already*}}

# CELLS
# The cell scripts write their views under the test folder here, apart from the build's.
proc pair::cell {name} {
    namespace eval ::cell_script [list source [file join $::root cells $name.tcl]]
    return [pair::judge $name]
}

test pair-cell-pair-n {pair_n holds M1 and M2 in 8 fingers each on one centroid, with 4 dummies and equal wiring} -body {
    pair::cell pair_n
} -result {centroids 1 fingers {8 8 4} rows {{1 1} {1 1}} gate {} drain {}}

test pair-cell-pair-n-small {pair_n_small holds 4 fingers a device on one centroid, with equal wiring} -body {
    pair::cell pair_n_small
} -result {centroids 1 fingers {4 4 4} rows {{1 1} {1 1}} gate {} drain {}}

# EVERY PAIR DRAWN
# Every pair drawn above, refusal tests included, is judged once more here. Only the pair with
# the deliberate bug may differ in its wiring.
test pair-every-drawn {every pair drawn in these tests is on one centroid with its rows ending on the source} -body {
    set off_centre {}
    set unequal {}
    foreach cell [concat $pair::drawn pair_n pair_n_small] {
        set judged [pair::judge $cell]
        if {[dict get $judged centroids] != 1 || [dict get $judged rows] ne {{1 1} {1 1}}} {
            lappend off_centre $cell
        }
        if {[dict get $judged gate] ne "" || [dict get $judged drain] ne ""} {
            lappend unequal $cell
        }
    }
    list [llength $pair::drawn] $off_centre $unequal
} -result {14 {} pair_unequal}
