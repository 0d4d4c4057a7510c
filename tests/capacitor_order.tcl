set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require vietile
source [file join $root tests report.tcl]

proc unit {name} {
    list $name plate ramp plate VSS nfet_01v8_lvt 2.0 0.5
}

# units {group count ..} named as the ramp line names them
proc units {counts} {
    set devices {}
    dict for {group count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend devices [unit unit_${group}_$k]
        }
    }
    return $devices
}

proc group_of {device} {
    regexp {^unit_([0-9]+|fixed)_[0-9]+$} [lindex $device 0] - group
    return $group
}

# Offsets of each group's centroid from the middle of the array, in places
# along the rows and in rows, the first row at -0.5 and the second at +0.5.
proc offsets {rows} {
    set middle [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    set sums [dict create]
    foreach row $rows y {-0.5 0.5} {
        foreach device $row x [lsearch -all $row *] {
            dict lappend sums [group_of $device] [list [expr {$x - $middle}] $y]
        }
    }
    dict map {group places} $sums {
        set count [llength $places]
        list [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / double($count)}] \
            [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / double($count)}]
    }
}

proc judge {name rows counts ends} {
    set offsets [offsets $rows]
    set worst_x 0.0
    set worst_y 0.0
    dict for {group offset} $offsets {
        lassign $offset x y
        set worst_x [expr {max($worst_x, abs($x))}]
        if {$group ne "fixed" && [dict get $counts $group] > 1} {
            set worst_y [expr {max($worst_y, abs($y))}]
        }
    }
    lassign $rows first second
    set edges [concat [lrange $first 0 $ends-1] [lrange $first end-[expr {$ends - 1}] end] \
        [lrange $second 0 $ends-1] [lrange $second end-[expr {$ends - 1}] end]]
    set dummies [expr {[llength [lsearch -all -inline -not [lmap device $edges {group_of $device}] fixed]] == 0}]
    set names [lsort [lmap device [concat {*}$rows] {lindex $device 0}]]
    set all [expr {$names eq [lsort [lmap device [units $counts] {lindex $device 0}]]}]
    set middle [expr {[llength $first] / 2}]
    set single [dict keys [dict filter $counts value 1]]
    set centre [expr {[group_of [lindex $first $middle]] eq $single && [group_of [lindex $second $middle]] eq "fixed"}]
    report $name [expr {$worst_x < 1e-9 && $worst_y < 1e-9 && $dummies && $all && $centre
        && [llength $first] == [llength $second]}] \
        "[llength $first] places a row, centroid offsets at most $worst_x places and $worst_y rows, ends fixed $dummies, single in the middle $centre"
}

# orders from made-up counts
foreach {name counts ends} {
    "binary weights of three bits" {0 1 1 2 2 4 fixed 7} 1
    "heavier group first" {2 4 0 1 1 2 fixed 11} 2
    "heavier group last" {0 1 1 2 2 4 fixed 11} 2
} {
    judge $name [vietile::tiler::capacitor_rows [units $counts] $ends] $counts $ends
}

# the array of the parameter file
set parameters [vietile::parameters::load [file join $root blocks buck parameters.tcl]]
set description [vietile::parameters::cell $parameters delay_line_off]
set devices [dict get [vietile::schematic::ramp_line_parts $description] units n]
set counts [dict create]
foreach device $devices {
    dict incr counts [group_of $device]
}
judge "delay_line_off array" [vietile::tiler::capacitor_rows $devices [dict get $description end_units]] \
    $counts [dict get $description end_units]

# arrays of fixed units alone, as the TON line's, in both counts
foreach count {4 5} {
    set devices [units [list fixed $count]]
    lassign [vietile::tiler::capacitor_rows $devices 0] first second
    set placed [lsort [lmap device [concat $first $second] {lindex $device 0}]]
    set whole [expr {$placed eq [lsort [lmap device $devices {lindex $device 0}]]}]
    set even [expr {[llength $first] - [llength $second] == $count % 2}]
    report "$count fixed units alone" [expr {$whole && $even}] \
        "[llength $first] and [llength $second] units in the two rows, each unit once: $whole"
}

# inputs the array can't take
foreach {name devices ends} [list \
    "fixed units not 4k + 3" [units {0 1 1 2 fixed 5}] 1 \
    "two one-unit groups" [concat [units {0 1 1 2 fixed 7}] [list [unit unit_5_0]]] 1 \
    "an odd group of three" [units {0 1 1 3 fixed 7}] 1 \
    "too few fixed units for the ends" [units {0 1 1 2 fixed 7}] 2 \
    "no fixed units" [units {0 1 1 2}] 1 \
    "a device that is no unit" [concat [units {0 1 1 2 fixed 7}] [list [unit sink]]] 1 \
] {
    if {[catch {vietile::tiler::capacitor_rows $devices $ends} message]} {
        report $name 1 "refused: $message"
    } else {
        report $name 0 "was placed"
    }
}

exit [expr {$failures ? 1 : 0}]
