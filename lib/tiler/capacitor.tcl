namespace eval vietile::tiler {}

# Place the capacitor units of a ramp line in two rows, the second the
# first turned end for end, so that every group that splits evenly between
# the rows has its centroid on the middle of the array. The one-unit group
# takes the middle of the first row and a fixed unit the middle of the
# second. ENDS fixed units stand at each end of both rows as dummies, and
# the other places are dealt so that each group spreads along the row.
# Returns {first second}, each a list of devices from left to right.
proc vietile::tiler::capacitor_rows {units ends} {
    set groups [dict create]
    foreach device $units {
        if {![regexp {^unit_([0-9]+|fixed)_[0-9]+$} [lindex $device 0] - group]} {
            error "capacitor array: [lindex $device 0] is no capacitor unit"
        }
        dict lappend groups $group $device
    }
    if {![dict exists $groups fixed]} {
        error "capacitor array: no fixed units"
    }

    # an array of fixed units alone splits into two rows
    if {[dict size $groups] == 1} {
        set half [expr {([llength $units] + 1) / 2}]
        return [list [lrange $units 0 $half-1] [lrange $units $half end]]
    }

    # units of each group in the first row
    set single {}
    set counts [dict create]
    dict for {group devices} $groups {
        set count [llength $devices]
        if {$group eq "fixed"} {
            if {$count % 4 != 3} {
                error "capacitor array: $count fixed units, and the array takes 4k + 3"
            }
            dict set counts fixed [expr {($count - 1) / 2 - 2 * $ends}]
        } elseif {$count == 1} {
            if {$single ne ""} {
                error "capacitor array: groups $single and $group both have one unit"
            }
            set single $group
        } elseif {$count % 2} {
            error "capacitor array: group $group has $count units, neither one nor even"
        } else {
            dict set counts $group [expr {$count / 2}]
        }
    }
    if {$single eq ""} {
        error "capacitor array: no group of one unit for the middle"
    }
    if {[dict get $counts fixed] < 0} {
        error "capacitor array: too few fixed units for $ends at each end"
    }

    set inner [deal $counts]
    set half [expr {[llength $inner] / 2}]
    set edge [lrepeat $ends fixed]
    set first [concat $edge [lrange $inner 0 $half-1] [list $single] [lrange $inner $half end] $edge]
    set middle [expr {[llength $first] / 2}]
    set second [lreplace [lreverse $first] $middle $middle fixed]

    # group names to devices, each device once
    set taken [dict map {group devices} $groups {expr 0}]
    set rows {}
    foreach names [list $first $second] {
        set row {}
        foreach group $names {
            set index [dict get $taken $group]
            lappend row [lindex [dict get $groups $group] $index]
            dict set taken $group [expr {$index + 1}]
        }
        lappend rows $row
    }
    if {[llength [concat {*}$rows]] != [llength $units]} {
        error "capacitor array: placed [llength [concat {*}$rows]] of [llength $units] units"
    }
    return $rows
}
