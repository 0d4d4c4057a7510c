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
    lassign [vietile::schematic::counter_options $description] bits steps code
    set parts [vietile::schematic::counter_parts $description]
    set ports [vietile::schematic::counter_ports $description]
    set classes [kit_port_classes $ports CK [list $code*]]
    set drawn [kit_rows $cell $parts $classes [dict create slices [list $steps $code]]]
    dict create bounds [dict get $drawn bounds]
}

# Draw PARTS {part rows} of kit cells into CELL, each row a list of {name
# cell {pin net ..} mirror}, the rows of all parts stacked from the bottom
# in the order of the parts, with an m2 strap for each supply at the right
# end, and make the ports PORTS {net class use}. OPTIONS may give:
#
#   slices   {steps code}: the parts slice_k are counter slices of bit k
#   width    the least width of the rows
#   levels   {key {level ..}}: the m1 levels above the lower rail of a row
#            the right way up, for the rows of a part named as the key, or
#            for a row that holds a kit cell named as the key, which comes
#            first
#   exits    nets that also run to the m2 of a node of the lowest rail,
#            where they can leave the block downwards, every second column
#            left of the straps, in the order of their pins' mean x
#
# Returns the bounds, the straps {VSS x VDD x} and the exits {net {x y}}.
proc vietile::tiler::kit_rows {cell parts ports {options {}}} {
    variable counter_tap_span
    variable counter_levels
    set options [dict merge {slices {} width 0 levels {} exits {}} $options]
    lassign [dict get $options slices] steps code
    set exits [dict get $options exits]
    set levels [dict get $options levels]

    # row plans, and the levels of each row
    set plans [dict create]
    set widest 0
    set row_levels {}
    dict for {part rows} $parts {
        set index 0
        foreach cells $rows {
            lassign [vietile::draw::row_plan ${part}_[incr index] $cells $counter_tap_span] plan width
            dict lappend plans $part [list $plan $width]
            set widest [expr {max($widest, $width)}]
            set here $counter_levels
            if {[dict exists $levels $part]} {
                set here [dict get $levels $part]
            }
            foreach entry $cells {
                if {[dict exists $levels [lindex $entry 1]]} {
                    set here [dict get $levels [lindex $entry 1]]
                }
            }
            lappend row_levels $here
        }
    }
    set site [lindex [dict get [vietile::kit::macro sky130_fd_sc_hd__fill_1] size] 0]
    set width [expr {max($widest + $site, [dict get $options width])}]
    set height [vietile::draw::row_height]
    set count [llength $row_levels]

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
            set here [lindex $row_levels $row]
            if {$row % 2} {
                set here [lsort -integer [lmap level $here {expr {$height - $level}}]]
            }
            foreach level $here {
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
        if {[dict size [dict get $found $net]] < 2 && $net ni $exits} continue
        set net
    }]
    foreach net $exits {
        if {![dict exists $found $net]} {
            error "kit rows: $net, which leaves the block, is no net of its cells"
        }
    }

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
        if {$steps ne "" && [regexp {^slice_(\d+)$} $part -> k]} {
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

    # exits, kept before any net is joined
    set means [lmap net $exits {
        set is [lmap end [vietile::grid::terminals $net] {lindex $end 0}]
        list $net [expr {[tcl::mathop::+ {*}$is] / double([llength $is])}]
    }]
    set columns [dict create]
    set i [expr {$last - 2 - 2 * [llength $exits]}]
    if {$i < 0} {
        error "kit rows: [llength $exits] exits do not fit [llength $xs] columns"
    }
    foreach entry [lsort -real -index 1 $means] {
        incr i 2
        dict set columns [lindex $entry 0] $i
        vietile::grid::exit [lindex $entry 0] $i [lindex $rails 0]
    }

    # The nets that stay in a part, then the shared ones, shortest first.
    # When a net finds no path, the routing starts again with that net
    # first among the nets that stay in a part or among the shared ones.
    set jobs {}
    dict for {part entry} $local {
        lassign $entry nets low high
        foreach net $nets {
            lappend jobs [list $net $low $high]
        }
    }
    set locals [llength $jobs]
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
        lappend jobs [list [lindex $entry 1] 0 end]
    }
    set start [vietile::grid::save]
    set tries [expr {[llength $jobs] / 2}]
    for {set try 0} {1} {incr try} {
        set failed {}
        foreach job $jobs {
            if {[catch {vietile::grid::route {*}$job} message]} {
                if {![string match "grid: no path joins*" $message] || $try >= $tries} {
                    error $message $::errorInfo
                }
                set failed $job
                break
            }
        }
        if {![llength $failed]} break
        vietile::grid::restore $start
        set others [lsearch -all -inline -not -exact $jobs $failed]
        set place [expr {[lindex $failed 2] eq "end" ? $locals : 0}]
        set jobs [linsert $others $place $failed]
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
    vietile::draw::ports $cell $labels $ports
    dict create bounds [list 0 0 $width [expr {$count * $height}]] \
        straps [list VSS [lindex $xs $last] VDD [lindex $xs $last-1]] \
        exits [dict map {net i} $columns {list [lindex $xs $i] [lindex $ys [lindex $rails 0]]}]
}

# PORTS as {net class use}: CLOCK a clock input, the nets that match one of
# the patterns OUTPUTS outputs, VDD and VSS the supplies, the rest inputs
proc vietile::tiler::kit_port_classes {ports clock outputs} {
    lmap net $ports {
        lassign {input signal} class use
        if {$net eq $clock} {
            set use clock
        } elseif {$net eq "VDD"} {
            lassign {inout power} class use
        } elseif {$net eq "VSS"} {
            lassign {inout ground} class use
        } elseif {[llength [lmap pattern $outputs {
            if {![string match $pattern $net]} continue
            set pattern
        }]]} {
            set class output
        }
        list $net $class $use
    }
}
