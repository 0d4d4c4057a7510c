namespace eval vietile::tiler {}

# Place the units of one gate of the bias DAC in one row whose pattern reads
# the same from both ends, with a dummy at each end. Every group of units
# (the diodes, the pedestal, the feed and each weight of the BIAS code)
# then has its centroid on the middle of the row. The one group with an odd
# count takes the middle place, and the pairs of places around it are dealt
# out so that each group is spread along the row. Returns the rows with the
# p row reordered, the units first.
proc vietile::tiler::mirror {rows} {
    set groups [dict create]
    set dummies {}
    set others {}
    foreach device [dict get $rows p] {
        set name [lindex $device 0]
        if {[regexp {_dummy_(left|right)$} $name]} {
            lappend dummies $device
        } elseif {[regexp {^([a-z_]+[a-z]|weight_[0-9]+)_[0-9]+$} $name - group]} {
            dict lappend groups $group $device
        } else {
            lappend others $device
        }
    }
    if {[llength $dummies] != 2} {
        error "mirror: [llength $dummies] end dummies, not 2"
    }

    set order [centroid_order [dict map {group devices} $groups {llength $devices}]]
    set placed {}
    set taken [dict create]
    foreach group $order {
        set index [expr {[dict exists $taken $group] ? [dict get $taken $group] : 0}]
        lappend placed [lindex [dict get $groups $group] $index]
        dict set taken $group [expr {$index + 1}]
    }
    dict set rows p [concat [lrange $dummies 0 0] $placed [lrange $dummies 1 1] $others]
    return $rows
}

# A sequence of group names, COUNTS {group count} of each, that reads the
# same from both ends
proc vietile::tiler::centroid_order {counts} {
    set odd [dict keys [dict filter $counts script {group count} {expr {$count % 2}}]]
    if {[llength $odd] > 1} {
        error "mirror: groups $odd have odd counts, and only one can take the middle"
    }
    set half [deal [dict map {group count} $counts {expr {$count / 2}}]]
    concat [lreverse $half] $odd $half
}

# A sequence in which each group of COUNTS {group count} takes its count of
# places, each place going to the group furthest behind its share, so that
# every group spreads along the sequence
proc vietile::tiler::deal {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set dealt [dict map {group count} $counts {expr 0}]
    set sequence {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        dict for {group count} $counts {
            if {[dict get $dealt $group] >= $count} {
                continue
            }
            set lag [expr {double($k) * $count / $total - [dict get $dealt $group]}]
            if {$best eq "" || $lag > $best_lag} {
                set best $group
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr dealt $best
    }
    return $sequence
}

# The mirror parts mirror_* of a line's PARTS as groups of one pair of rows,
# the units of each gate in common-centroid order
proc vietile::tiler::mirror_groups {parts} {
    set mirror [dict filter $parts key mirror_*]
    foreach gate {mirror_units mirror_fine} {
        dict set mirror $gate [mirror [dict get $mirror $gate]]
    }
    dict values $mirror
}
