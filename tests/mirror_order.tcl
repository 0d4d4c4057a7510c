set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require vietile
source [file join $root tests report.tcl]

# offset of each group's centroid from the middle of ORDER, in places
proc offsets {order} {
    set middle [expr {([llength $order] - 1) / 2.0}]
    set sums [dict create]
    foreach group $order index [lsearch -all $order *] {
        dict lappend sums $group $index
    }
    dict map {group places} $sums {
        expr {[tcl::mathop::+ {*}$places] / double([llength $places]) - $middle}
    }
}

# orders from made-up counts
foreach {name counts} {
    "binary weights with an even reference" {reference_diode 2 weight_0 1 weight_1 2 weight_2 4 weight_3 8}
    "larger group first" {a 6 b 2 c 1}
    "larger group second" {b 2 a 6 c 1}
    "all even" {a 4 b 2}
} {
    set order [vietile::tiler::centroid_order $counts]
    set worst 0.0
    dict for {group offset} [offsets $order] {
        set worst [expr {max($worst, abs($offset))}]
    }
    set counted [dict create]
    foreach group $order {
        dict incr counted $group
    }
    set same [expr {[lsort -stride 2 $counted] eq [lsort -stride 2 $counts]}]
    report $name [expr {$worst < 1e-9 && $order eq [lreverse $order] && $same}] \
        "[llength $order] places, largest centroid offset $worst places"
}

# two odd groups can't share the middle
if {[catch {vietile::tiler::centroid_order {a 1 b 3}} message]} {
    report "two odd groups" 1 "refused: $message"
} else {
    report "two odd groups" 0 "was ordered"
}

# both gates of the DAC of the parameter file
set parameters [vietile::parameters::load [file join $root blocks buck parameters.tcl]]
set description [vietile::parameters::cell $parameters delay_line_dead]
set parts [vietile::schematic::delay_line_parts $description]
foreach part {mirror_units mirror_fine} {
    set rows [dict get $parts $part]
    set ordered [vietile::tiler::mirror $rows]
    set names [lmap device [dict get $ordered p] {lindex $device 0}]
    set before [lsort [lmap device [dict get $rows p] {lindex $device 0}]]
    set units [lmap name $names {
        if {![regexp {^(.*[a-z]|weight_[0-9]+)_[0-9]+$} $name - group] || [string match *_dummy_* $name]} {
            continue
        }
        set group
    }]
    set worst 0.0
    dict for {group offset} [offsets $units] {
        set worst [expr {max($worst, abs($offset))}]
    }
    set ends [lmap index [list 0 [expr {[llength $units] + 1}]] {lindex $names $index}]
    report "delay_line_dead $part" [expr {[lsort $names] eq $before
        && [string match *_dummy_left [lindex $ends 0]] && [string match *_dummy_right [lindex $ends 1]]
        && $worst < 1e-9}] \
        "[llength $units] units in [llength [lsort -unique $units]] groups between two dummies, largest centroid offset $worst places"
}
set rows [dict get $parts mirror_units]

# a row with one dummy is refused
dict set rows p [lrange [dict get $rows p] 0 end-1]
set kept [lsearch -all -inline -regexp [lmap device [dict get $rows p] {lindex $device 0}] {^weight_dummy_}]
if {[llength $kept] == 2} {
    report "one end dummy" 0 "the test row still holds both dummies"
} elseif {[catch {vietile::tiler::mirror $rows} message]} {
    report "one end dummy" 1 "refused: $message"
} else {
    report "one end dummy" 0 "was ordered"
}

exit [expr {$failures ? 1 : 0}]
