namespace eval vietile::tiler {
    # The kit's place-and-route setup puts its tap cells 13 um apart, which
    # keeps every diffusion within its latch-up distance of a tap.
    variable counter_tap_span 2600

    # m1 levels of a row above its lower rail, the middle one clear of the
    # flip-flop's own first metal
    variable counter_levels {180 272 364}
}

# Draw the counter of DESCRIPTION into CELL, two rows for each bit from the
# bottom and the clock gate in the top row, with an m2 strap for each
# supply at the right end. Returns the bounds.
proc vietile::tiler::counter {cell description} {
    variable counter_tap_span
    variable counter_levels
    lassign [vietile::schematic::counter_options $description] bits steps code
    set parts [vietile::schematic::counter_parts $description]
    set ports [vietile::schematic::counter_ports $description]

    # row plans
    set plans [dict create]
    set widest 0
    dict for {part rows} $parts {
        set index 0
        foreach cells $rows {
            lassign [vietile::draw::row_plan ${part}_[incr index] $cells $counter_tap_span] plan width
            dict lappend plans $part [list $plan $width]
            set widest [expr {max($widest, $width)}]
        }
    }
    set site [lindex [dict get [vietile::kit::macro sky130_fd_sc_hd__fill_1] size] 0]
    set width [expr {$widest + $site}]
    set height [vietile::draw::row_height]
    set count [llength [concat {*}[dict values $parts]]]

    # routing grid, closed to m1 on the rails
    set xs {}
    for {set x [expr {$site / 2}]} {$x < $width} {incr x $site} {
        lappend xs $x
    }
    set ys {}
    set rails {}
    for {set row 0} {$row <= $count} {incr row} {
        lappend rails [llength $ys]
        lappend ys [expr {$row * $height}]
        if {$row < $count} {
            foreach level $counter_levels {
                lappend ys [expr {$row * $height + $level}]
            }
        }
    }
    vietile::grid::create $xs $ys $rails

    # nets that leave their part
    set found [dict create]
    dict for {part rows} $parts {
        foreach entry [concat {*}$rows] {
            foreach {pin net} [lindex $entry 2] {
                dict set found $net $part 1
            }
        }
    }
    set shared [lmap net [dict keys $found] {
        if {[dict size [dict get $found $net]] < 2} continue
        set net
    }]

    # every pin is reached before any net is joined
    vietile::draw::open $cell
    set row 0
    set local [dict create]
    dict for {part rows} $parts {
        set index 0
        set filled [lmap entry [dict get $plans $part] {
            lassign $entry plan end
            vietile::draw::fill_row ${part}_[incr index] $plan $end $width
        }]
        set first $row
        if {[regexp {^slice_(\d+)$} $part -> k]} {
            set nets [vietile::leaf::counter_slice $row $filled $k $steps $code $shared]
        } else {
            set nets [lmap plan $filled cells $rows {
                set reached [vietile::draw::reach_row $row $plan $cells $shared]
                incr row
                set reached
            }]
            set row $first
        }
        incr row [llength $rows]
        dict set local $part [list [lsort -unique [concat {*}$nets]] [lindex $rails $first] [lindex $rails $row]]
    }

    # supply straps, VSS on the even rails
    set last [expr {[llength $xs] - 1}]
    set even {}
    set odd {}
    foreach rail $rails index [lsearch -all $rails *] {
        if {$index % 2} {
            lappend odd $rail
        } else {
            lappend even $rail
        }
    }
    vietile::grid::strap VSS $last $even
    vietile::grid::strap VDD [expr {$last - 1}] $odd

    # the nets that stay in a part, then the shared ones, shortest first
    dict for {part entry} $local {
        lassign $entry nets low high
        if {[string match slice_* $part]} {
            vietile::leaf::counter_slice_wire $nets $low $high
            continue
        }
        foreach net $nets {
            vietile::grid::route $net $low $high
        }
    }

    set order {}
    foreach net $shared {
        set ends [vietile::grid::terminals $net]
        set is [lmap end $ends {lindex $end 0}]
        set js [lmap end $ends {lindex $end 1}]
        set span [expr {[tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is] \
            + 2 * ([tcl::mathfunc::max {*}$js] - [tcl::mathfunc::min {*}$js])}]
        lappend order [list $span $net]
    }
    foreach entry [lsort -integer -index 0 $order] {
        vietile::grid::route [lindex $entry 1]
    }
    vietile::draw::paint [vietile::grid::shapes]

    # labels on the first terminal's pad, the supplies on their straps
    set labels [dict create]
    foreach net [dict keys $found] {
        set ends [vietile::grid::terminals $net]
        if {![llength $ends]} continue
        lassign [lindex $ends 0] i j
        dict set labels $net [list m1 {*}[vietile::grid::pad $i $j]]
    }
    dict set labels VSS [list m2 {*}[vietile::grid::pad $last [lindex $even 0]]]
    dict set labels VDD [list m2 {*}[vietile::grid::pad [expr {$last - 1}] [lindex $odd 0]]]
    set classes [lmap net $ports {
        lassign {input signal} class use
        if {$net eq "CK"} {
            set use clock
        } elseif {$net eq "VDD"} {
            lassign {inout power} class use
        } elseif {$net eq "VSS"} {
            lassign {inout ground} class use
        } elseif {[string match $code* $net]} {
            set class output
        }
        list $net $class $use
    }]
    vietile::draw::ports counter $labels $classes
    dict create bounds [list 0 0 $width [expr {$count * $height}]]
}
