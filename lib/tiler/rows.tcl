namespace eval vietile::tiler {
    variable row_models {
        n {models {nfet_01v8 nfet_01v8_lvt} body VSS}
        p {models {pfet_01v8} body VDD}
    }
    variable port_classes {input output inout}
    variable port_uses {signal clock power ground}
}

# Draw into CELL the rows of transistors of PAIRS, from the bottom, each a
# dict {n DEVICES p DEVICES} of devices {name d g s b model w l} with one
# finger each, and make the ports PORTS {net class use} in their order, with
# VDD and VSS added where missing. A pair holds from the bottom the VSS rail,
# the n row with its gate pads on top, the p row with its gate pads below and
# the VDD rail. Every other pair is mirrored, so that neighbouring pairs
# share a rail. Returns the bounds, the columns {net {x ..}}, the rails
# {{net y} ..} from the bottom and the pins {net {layer x0 y0 x1 y1}}.
# OPTIONS may name in ``top`` the nets whose columns run up to the top edge
# of the cell, so that a cell above can reach them; the result then holds
# edges {net x} and the y of that edge as top.
proc vietile::tiler::rows {cell pairs ports {options {}}} {
    variable ::vietile::draw::rule
    set clearance 60
    set rail [expr {$rule(rail) / 2}]
    set ports [rows_ports $pairs $ports]
    set count [llength $pairs]

    # Slots number the bands and rails from the bottom, rail k on slot 5k
    # and the four bands of pair i on the slots 5i + 1 to 5i + 4.
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set types [expr {$i % 2 ? {p n} : {n p}}]
        foreach type $types place {first second} {
            set devices [pair_devices [lindex $pairs $i] $type]
            if {![llength $devices]} {
                continue
            }
            if {$place eq "first"} {
                set side top
                set slots [dict create source [expr {5 * $i + 1}] gate [expr {5 * $i + 2}]]
                set home_rail $i
            } else {
                set side bottom
                set slots [dict create source [expr {5 * $i + 4}] gate [expr {5 * $i + 3}]]
                set home_rail [expr {$i + 1}]
            }
            set plan [row_plan [pair_groups [lindex $pairs $i] $type] $side \
                [group_starts [lindex $pairs $i]]]
            set order {}
            if {[dict exists [lindex $pairs $i] order $type]} {
                set order [dict get [lindex $pairs $i] order $type]
            }
            lappend rows [dict create pair $i type $type side $side slots $slots \
                rail $home_rail home [rail_net $home_rail] plan $plan order $order]
        }
    }

    # routed terminals {slot pair x} of each net
    set routed [dict create]
    foreach row $rows {
        set plan [dict get $row plan]
        foreach kind {source gate} key {nodes gates} {
            set slot [dict get $row slots $kind]
            foreach terminal [dict get $plan $key] {
                lassign $terminal net x
                if {$kind eq "source" && $net eq [dict get $row home]} {
                    continue
                }
                dict lappend routed $net [list $slot [dict get $row pair] $x]
            }
        }
    }

    set top {}
    if {[dict exists $options top]} {
        set top [dict get $options top]
    }
    foreach net $top {
        if {![dict exists $routed $net] && $net ni {VDD VSS}} {
            error "rows: $net has no routed terminal to take to the top edge"
        }
    }
    set columns [place_columns [wanted_columns $routed $rows $count $top]]

    # what each band reaches and forces
    set reach [dict create]
    foreach column $columns {
        foreach slot [dict get $column bands] {
            set net [dict get $column net]
            set xs {}
            if {[dict exists $reach $slot $net]} {
                set xs [dict get $reach $slot $net]
            }
            dict set reach $slot $net [linsert $xs end [dict get $column x]]
        }
    }
    set force [dict create]
    foreach port $ports {
        set net [lindex $port 0]
        if {$net in {VDD VSS} || ![dict exists $routed $net]} {
            continue
        }
        set terminals [dict get $routed $net]
        if {[llength $terminals] == 1} {
            dict lappend force [lindex $terminals 0 0] $net
        }
    }

    # tracks beside each row
    set rows [lmap row $rows {
        set plan [dict get $row plan]
        set shapes [dict get $plan shapes]
        set tracks {}
        foreach kind {source gate} key {nodes gates} direction {-1 1} {
            set slot [dict get $row slots $kind]
            set options [list -reach {} -force {} -skip {}]
            if {[dict exists $reach $slot]} {
                dict set options -reach [dict get $reach $slot]
            }
            if {[dict exists $force $slot]} {
                dict set options -force [dict get $force $slot]
            }
            if {$kind eq "source"} {
                dict set options -skip [list [dict get $row home]]
            }
            if {[dict exists $row order $kind]} {
                dict set options -order [dict get $row order $kind]
            }
            set step [expr {$direction * $rule(track_pitch) * [dict get $plan sign]}]
            set band [vietile::draw::band [dict get $plan $key] [dict get $plan ${kind}_origin] \
                $step {*}$options]
            lappend shapes {*}[dict get $band shapes]
            dict for {net segments} [dict get $band tracks] {
                foreach segment $segments {
                    lappend tracks [list $slot $net {*}$segment]
                }
            }
        }
        dict set row shapes $shapes
        dict set row tracks $tracks
        dict set row extent [vietile::draw::extent $shapes]
        set row
    }]

    # stacking
    lassign [stack_rows $rows $count $clearance] rows rail_ys
    set well_half [tap_well]

    set shapes {}
    set tracks {}
    foreach row $rows {
        set offset [dict get $row offset]
        lappend shapes {*}[vietile::draw::move [dict get $row shapes] 0 $offset]
        foreach track [dict get $row tracks] {
            lassign $track slot net y low high
            lappend tracks [list $slot $net [expr {$y + $offset}] $low $high]
        }
        set nodes [vietile::draw::move_terminals [dict get $row plan nodes] 0 $offset]
        set rail_y [lindex $rail_ys [dict get $row rail]]
        lappend shapes {*}[vietile::draw::reach $nodes [dict get $row home] $rail_y]
    }

    # columns
    set half [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    set found [dict create]
    set edges [dict create]
    set labels [dict create]
    set column_shapes {}
    foreach column $columns {
        set net [dict get $column net]
        set x [dict get $column x]
        set stops {}
        foreach track $tracks {
            lassign $track slot name y low high
            if {$name eq $net && $slot in [dict get $column bands]} {
                lappend stops [list $net $y $low $high]
            }
        }
        foreach k [dict get $column rails] {
            set y [lindex $rail_ys $k]
            lappend shapes {*}[vietile::draw::drop $x $y]
            lappend stops [list $net $y [expr {$x - $half}] [expr {$x + $half}]]
        }
        set drawn [vietile::draw::columns $stops [dict create $net [list $x]]]
        if {[dict exists $column edge]} {
            lassign [lindex $drawn 0] - x0 y0 x1 y1
            set edge_y [expr {[lindex $rail_ys end] + $rail}]
            lset drawn 0 [vietile::draw::box m3 $x0 $y0 $x1 [expr {max($y1, $edge_y)}]]
            dict set edges $net $x
        }
        lappend column_shapes [list $x [lindex $drawn 0]]
        lappend shapes {*}$drawn
        dict lappend found $net $x
        dict set labels $net [vietile::draw::square m3 $x \
            [lindex [vietile::draw::column_stops $stops $net $x] 0] $rule(column)]
    }
    check_columns $column_shapes

    # taps and rails
    lassign [vietile::draw::extent $shapes] left - right -
    set left [expr {$left - $clearance}]
    set right [expr {$right + $clearance}]
    for {set k 0} {$k <= $count} {incr k} {
        set kind [expr {[rail_net $k] eq "VSS" ? "substrate" : "well"}]
        lappend shapes {*}[vietile::draw::tap $kind $left $right [lindex $rail_ys $k]]
    }

    # n-wells over the well taps
    set margin $rule(well_over_diffusion)
    for {set k 1} {$k <= $count} {incr k 2} {
        set y [lindex $rail_ys $k]
        set low [expr {$y - $well_half}]
        set high [expr {$y + $well_half}]
        foreach row $rows {
            if {[dict get $row rail] != $k} {
                continue
            }
            lassign [vietile::draw::extent [dict get $row shapes] {pdiff pfet pdc}] - y0 - y1
            set low [expr {min($low, [dict get $row offset] + $y0 - $margin)}]
            set high [expr {max($high, [dict get $row offset] + $y1 + $margin)}]
        }
        lappend shapes [vietile::draw::box nwell [expr {$left - $margin}] $low \
            [expr {$right + $margin}] $high]
    }

    vietile::draw::open $cell
    vietile::draw::paint $shapes

    # labels on the columns, else on the first track
    set half [expr {$rule(track) / 2}]
    foreach track [lsort -integer -index 2 $tracks] {
        lassign $track slot net y low
        if {![dict exists $labels $net]} {
            dict set labels $net [list m2 $low [expr {$y - $half}] [expr {$low + $rule(track)}] [expr {$y + $half}]]
        }
    }
    foreach net {VSS VDD} {
        set y [lindex $rail_ys [lsearch -exact [rail_nets $count] $net]]
        dict set labels $net [list m1 $left [expr {$y - $rail}] [expr {$left + $rule(rail)}] [expr {$y + $rail}]]
    }
    set pins [vietile::draw::ports rows $labels $ports]

    set rails [lmap net [rail_nets $count] y $rail_ys {list $net $y}]
    set result [dict create bounds [vietile::draw::extent $shapes] columns $found rails $rails pins $pins]
    if {[llength $top]} {
        dict set result edges $edges
        dict set result top [expr {[lindex $rail_ys end] + $rail}]
    }
    return $result
}

# Stack ROWS and the rails of COUNT pairs from the bottom, CLEARANCE apart,
# and return the rows with their offsets and the y of each rail. An n row
# next to a VDD rail keeps the spacing of n diffusion to the rail's well,
# taken as wide as the least well width.
proc vietile::tiler::stack_rows {rows count clearance} {
    variable ::vietile::draw::rule
    set rail [expr {$rule(rail) / 2}]
    set well_half [tap_well]
    set well_reach [expr {$well_half + $rule(well_to_ndiff)}]
    set rail_ys [list 0]
    set edge $rail
    set last [rail_net 0]
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        foreach row $rows {
            if {[dict get $row pair] != $i} {
                continue
            }
            lassign [dict get $row extent] - low - high
            set offset [expr {$edge + $clearance - $low}]
            if {$last eq "VDD" && [dict get $row type] eq "n"} {
                set diffusion [lindex [vietile::draw::extent [dict get $row shapes] ndiff] 1]
                set offset [expr {max($offset, [lindex $rail_ys end] + $well_reach - $diffusion)}]
            }
            dict set row offset $offset
            lappend placed $row
            set edge [expr {$offset + $high}]
            set last [dict get $row type]
        }
        set y [expr {$edge + $clearance + $rail}]
        if {$last eq "n" && [rail_net [expr {$i + 1}]] eq "VDD"} {
            set row [lindex $placed end]
            set diffusion [lindex [vietile::draw::extent [dict get $row shapes] ndiff] 3]
            set y [expr {max($y, [dict get $row offset] + $diffusion + $well_reach)}]
        }
        lappend rail_ys $y
        set edge [expr {$y + $rail}]
        set last [rail_net [expr {$i + 1}]]
    }
    list $placed $rail_ys
}

# Check the pairs and ports, and return the ports with VDD and VSS added
# where missing.
proc vietile::tiler::rows_ports {pairs ports} {
    variable row_models
    variable port_classes
    variable port_uses
    variable ::vietile::draw::rule
    if {![llength $pairs]} {
        error "rows: no pairs"
    }
    set nets [dict create VDD VDD VSS VSS]
    set names [dict create]
    set index 0
    foreach pair $pairs {
        incr index
        if {[catch {dict size $pair}] || [llength [dict keys $pair]] != [llength $pair] / 2} {
            error "rows: pair $index is not a dict"
        }
        foreach key [dict keys $pair] {
            if {$key ni {n p groups order}} {
                error "rows: pair $index has a key $key besides n, p, groups and order"
            }
        }
        if {[dict exists $pair groups] && ([dict exists $pair n] || [dict exists $pair p])} {
            error "rows: pair $index has groups beside its n and p rows"
        }
        if {![llength [pair_devices $pair n]] && ![llength [pair_devices $pair p]]} {
            error "rows: pair $index has no device"
        }
        foreach type {n p} {
            set models [dict get $row_models $type models]
            set body [dict get $row_models $type body]
            foreach device [pair_devices $pair $type] {
                if {[llength $device] != 8} {
                    error "rows: device {$device} is not {name d g s b model w l}"
                }
                lassign $device name d g s b model w l
                check_name device $name
                if {[dict exists $names [string tolower $name]]} {
                    error "rows: device name $name is used twice"
                }
                dict set names [string tolower $name] 1
                if {$model ni $models} {
                    error "rows: device $name is $model, but the $type row takes [join $models { or }]"
                }
                if {$b ne $body} {
                    error "rows: device $name has its body on $b, not $body"
                }
                foreach net [list $d $g $s] {
                    check_name net $net
                    set folded [string toupper $net]
                    if {[dict exists $nets $folded] && [dict get $nets $folded] ne $net} {
                        error "rows: nets $net and [dict get $nets $folded] differ only in case"
                    }
                    dict set nets $folded $net
                }
                foreach {key value least} [list w $w $rule(min_width) l $l $rule(min_length)] {
                    if {![string is double -strict $value]} {
                        error "rows: device $name has $key $value, not a number"
                    }
                    if {[catch {vietile::draw::u $value} units]} {
                        error "rows: device $name has $key $value um, off the 5 nm grid"
                    }
                    if {$units < $least} {
                        error "rows: device $name has $key $value um, below [vietile::draw::um $least] um"
                    }
                }
            }
        }
    }

    set complete {}
    set listed {}
    foreach port $ports {
        if {[llength $port] != 3} {
            error "rows: port {$port} is not {net class use}"
        }
        lassign $port net class use
        if {$class ni $port_classes} {
            error "rows: port $net has class $class, not one of $port_classes"
        }
        if {$use ni $port_uses} {
            error "rows: port $net has use $use, not one of $port_uses"
        }
        if {![dict exists $nets [string toupper $net]] || [dict get $nets [string toupper $net]] ne $net} {
            error "rows: port $net is no net of the devices"
        }
        if {$net in $listed} {
            error "rows: port $net is listed twice"
        }
        lappend listed $net
        lappend complete $port
    }
    foreach {net use} {VDD power VSS ground} {
        if {$net ni $listed} {
            lappend complete [list $net inout $use]
        }
    }
    return $complete
}

proc vietile::tiler::check_name {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "rows: $what name \"$name\" is not a word of letters, digits and underscores"
    }
}

proc vietile::tiler::pair_devices {pair type} {
    concat {*}[pair_groups $pair $type]
}

# A pair may also give the order {n {source NETS gate NETS} p {..}} in which
# nets of a band take their levels first, for example to keep two nets that
# switch at different times apart with a quiet net between them.

# The devices of one row of PAIR in groups. A pair given as groups {{n
# DEVICES p DEVICES} ..} has each group start at one x in both of its rows,
# so that the two halves of a gate stay above each other.
proc vietile::tiler::pair_groups {pair type} {
    if {![dict exists $pair groups]} {
        if {[dict exists $pair $type]} {
            return [list [dict get $pair $type]]
        }
        return {{}}
    }
    lmap group [dict get $pair groups] {
        if {![dict exists $group $type]} {
            list
        } else {
            dict get $group $type
        }
    }
}

# the x at which each group of PAIR starts in both rows
proc vietile::tiler::group_starts {pair} {
    variable ::vietile::draw::rule
    set widths {}
    foreach type {n p} {
        dict set widths $type [lmap devices [pair_groups $pair $type] {
            if {![llength $devices]} {
                expr 0
            } else {
                expr {[dict get [row_plan [list $devices] top] width] + $rule(diffusion_space)}
            }
        }]
    }
    set starts {}
    set x 0
    foreach n [dict get $widths n] p [dict get $widths p] {
        lappend starts $x
        set x [expr {$x + max($n, $p)}]
    }
    return $starts
}

# half the height of the n-well around a well tap alone
proc vietile::tiler::tap_well {} {
    variable ::vietile::draw::rule
    expr {max($rule(tap) / 2 + $rule(well_over_tap), $rule(well_width) / 2)}
}

# Rail k from the bottom is a VSS rail when k is even.
proc vietile::tiler::rail_net {k} {
    expr {$k % 2 ? "VDD" : "VSS"}
}

proc vietile::tiler::rail_nets {count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [rail_net $k]
    }
    return $nets
}

# the rail of NET that bounds pair PAIR
proc vietile::tiler::supply_rail {net pair} {
    expr {[rail_net $pair] eq $net ? $pair : $pair + 1}
}

# Plan one row from GROUPS of devices, left to right from x = 0, with its
# gate pads on SIDE. Each group starts at or after its entry of STARTS.
# Runs of one model within a group are chained into strips, which share one
# pad row.
proc vietile::tiler::row_plan {groups side {starts {}}} {
    variable ::vietile::draw::rule
    set strips {}
    foreach devices $groups index [lsearch -all $groups *] {
        set runs {}
        foreach device $devices {
            lassign $device name d g s b model w l
            set entry [dict create d $d g $g s $s w $w l $l fingers 1]
            if {[llength $runs] && [lindex $runs end 0] eq $model} {
                lset runs end 1 end+1 $entry
            } else {
                lappend runs [list $model [list $entry]]
            }
        }
        set start [expr {[llength $starts] ? [lindex $starts $index] : 0}]
        foreach run $runs {
            lassign $run model entries
            foreach strip [vietile::draw::chain $entries] {
                lappend strips [list $model $strip $start]
                set start 0
            }
        }
    }

    set top 0
    foreach entry $strips {
        lassign $entry model strip start
        set trial [vietile::draw::strip $model {*}$strip -well 0]
        set top [expr {max($top, [dict get $trial top])}]
    }

    set row [dict create shapes {} nodes {} gates {}]
    set x 0
    foreach entry $strips {
        lassign $entry model strip start
        set x [expr {max($x, $start)}]
        set plan [vietile::draw::strip $model {*}$strip -side $side -well 0 -top $top]
        set plan [vietile::draw::shift $plan $x 0]
        foreach key {shapes nodes gates} {
            dict lappend row $key {*}[dict get $plan $key]
        }
        foreach key {source_origin gate_origin sign} {
            dict set row $key [dict get $plan $key]
        }
        set x [expr {$x + [dict get $plan width] + $rule(diffusion_space)}]
    }
    dict set row width [expr {$x - $rule(diffusion_space)}]
    return $row
}

# The columns {net wanted bands rails low high} that ROUTED {net {{slot pair
# x} ..}} needs, in the order of placing: one for each net with terminals in
# more than one band, one for the routed terminals of a supply net in each
# pair, landing on the pair's rail of that net, and one joining the rails of
# a supply net where it has more than one. The columns of the nets named in
# TOP run on to the top edge: a net with terminals in one band gets one, and
# of a supply net the column that joins its rails.
proc vietile::tiler::wanted_columns {routed rows count {top {}}} {
    variable ::vietile::draw::rule
    set columns {}
    dict for {net terminals} $routed {
        if {$net in {VDD VSS}} {
            foreach pair [lsort -integer -unique [lmap terminal $terminals {lindex $terminal 1}]] {
                set group [lsearch -all -inline -index 1 $terminals $pair]
                set home_rail [supply_rail $net $pair]
                lappend columns [column_wanted $net $group [list $home_rail]]
            }
            continue
        }
        if {[llength [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]] > 1 || $net in $top} {
            set column [column_wanted $net $terminals {}]
            if {$net in $top} {
                dict set column high [expr {5 * $count + 1}]
                dict set column edge 1
            }
            lappend columns $column
        }
    }
    set columns [lsort -command vietile::tiler::by_wanted $columns]

    # rails of one net joined at the row ends
    set width [tcl::mathfunc::max {*}[lmap row $rows {dict get $row plan width}]]
    set ends [dict create VSS [expr {$rule(column) / 2}] VDD [expr {$width - $rule(column) / 2}]]
    foreach net {VSS VDD} {
        set joined [lsearch -all -exact [rail_nets $count] $net]
        if {[llength $joined] > 1} {
            set column [dict create net $net wanted [dict get $ends $net] bands {} \
                rails $joined low [expr {5 * [lindex $joined 0]}] high [expr {5 * [lindex $joined end]}]]
            if {$net in $top} {
                dict set column high [expr {5 * $count + 1}]
                dict set column edge 1
            }
            lappend columns $column
        } elseif {$net in $top} {
            error "rows: $net has one rail, and no column to take to the top edge"
        }
    }
    return $columns
}

# A column of NET over TERMINALS {slot pair x} that lands on RAILS, wanted
# at the mean x of the terminals. Its slots run from low to high, where rail
# k lies on slot 5k.
proc vietile::tiler::column_wanted {net terminals rails} {
    set bands [lsort -integer -unique [lmap terminal $terminals {lindex $terminal 0}]]
    set xs [lmap terminal $terminals {lindex $terminal 2}]
    set slots [concat $bands [lmap k $rails {expr {5 * $k}}]]
    dict create net $net wanted [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]))}] \
        bands $bands rails $rails low [tcl::mathfunc::min {*}$slots] high [tcl::mathfunc::max {*}$slots]
}

proc vietile::tiler::by_wanted {a b} {
    set order [expr {[dict get $a wanted] - [dict get $b wanted]}]
    if {$order == 0} {
        return [string compare [dict get $a net] [dict get $b net]]
    }
    return $order
}

# Give each column in turn the free x nearest to the one it wants. Two
# columns share an x only with a whole slot between their spans.
proc vietile::tiler::place_columns {columns} {
    variable ::vietile::draw::rule
    set pitch $rule(column_pitch)
    set placed {}
    foreach column $columns {
        set wanted [dict get $column wanted]
        set blocking {}
        foreach other $placed {
            if {[dict get $column low] <= [dict get $other high] + 1
                    && [dict get $other low] <= [dict get $column high] + 1} {
                lappend blocking [dict get $other x]
            }
        }
        set best ""
        foreach candidate [concat [list $wanted] {*}[lmap x $blocking {
            list [expr {$x - $pitch}] [expr {$x + $pitch}]
        }]] {
            set free 1
            foreach x $blocking {
                if {abs($candidate - $x) < $pitch} {
                    set free 0
                    break
                }
            }
            if {$free && ($best eq "" || abs($candidate - $wanted) < abs($best - $wanted))} {
                set best $candidate
            }
        }
        dict set column x $best
        lappend placed $column
    }
    return $placed
}

# Columns that share an x must keep the m3 spacing along it.
proc vietile::tiler::check_columns {drawn} {
    variable ::vietile::draw::rule
    set space [expr {$rule(column_pitch) - $rule(column)}]
    set count [llength $drawn]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set one [lindex $drawn $i]
            set other [lindex $drawn $j]
            if {[lindex $one 0] != [lindex $other 0]} {
                continue
            }
            lassign [lindex $one 1] - - low - high
            lassign [lindex $other 1] - - from - to
            if {$low < $to + $space && $from < $high + $space} {
                error "rows: two columns at x [vietile::draw::um [lindex $one 0]] come too close"
            }
        }
    }
}
