namespace eval vietile::tiler {
    # The channel between the kit cells and the transistor rows, in internal
    # units: m2 tracks at a pitch, each ending in a via2 under an m3 column,
    # and the VDD strap above them.
    variable lock_channel {
        track 56 pitch 100 via 56 column 66 margin 37
        supply 120 clearance 250 bottom 200 strap 400
    }

    # Nets of the transistor rows that the kit cells also use, besides the
    # supplies
    variable lock_shared {start early middle late wake BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7}

    # The sequencer's rows take four m1 levels.
    variable lock_levels {
        end {180 272 364} state {112 204 296 388} compare {112 204 296 388} phase {112 204 296 388}
    }

    # parts of the kit cells from the bottom row up after the slices, which
    # come first
    variable lock_order {end state compare phase}

    # width of the kit cells' rows, with room beyond the slices for the nets
    # that leave the block
    variable lock_width 4416
}

# Draw the bias lock of DESCRIPTION into CELL: the kit cells of the counter
# and the sequencer in rows from y = 0 up, drawn into CELL itself, and below
# them the transistor rows of the replica and its DAC as the subcell
# CELL_replica, with a channel between the two that joins their shared nets,
# each on its own m2 track between two m3 columns. Returns the bounds.
proc vietile::tiler::bias_lock {cell description} {
    variable lock_channel
    variable lock_shared
    variable lock_levels
    variable lock_width
    array set size $lock_channel

    lassign [vietile::schematic::bias_lock $description] ports devices cells
    lassign [vietile::schematic::counter_options [dict get $description counter]] bits steps code

    # transistor rows, drawn first into their own cell
    set replica ${cell}_replica
    set pairs [lock_pairs [vietile::schematic::lock_replica_parts $description]]
    set used [concat {*}[lmap pair $pairs {
        concat [pair_devices $pair n] [pair_devices $pair p]
    }]]
    if {[lsort [lmap device $used {lindex $device 0}]] ne [lsort [lmap device $devices {lindex $device 0}]]} {
        error "$cell: the rows hold [llength $used] devices and the schematic [llength $devices]"
    }
    set inner [lmap net [concat $lock_shared ton VBN] {list $net inout signal}]
    set rows [rows $replica $pairs $inner [dict create top [concat $lock_shared VDD]]]

    # kit cells, in CELL from y = 0 up
    set ordered [lock_kit_parts $description]
    set classes [kit_port_classes $ports CLK [list $code* READY]]
    set kit [kit_rows $cell $ordered $classes [dict create \
        exits $lock_shared levels $lock_levels width $lock_width]]
    lassign [dict get $kit bounds] - - width height

    # channel levels below the kit cells: the VDD strap, then one track for
    # each shared net
    set exits [dict get $kit exits]
    set supply_y [expr {-$size(clearance) - $size(supply) / 2}]
    set first [expr {$supply_y - $size(supply) / 2 - $size(pitch) + $size(track) / 2}]
    set order [lsort -command [list vietile::tiler::lock_by_exit $exits] $lock_shared]
    set levels [dict create]
    foreach net $order index [lsearch -all $order *] {
        dict set levels $net [expr {$first - $index * $size(pitch)}]
    }
    set lowest [expr {$first - ([llength $order] - 1) * $size(pitch)}]

    # the rows below, their top edge under the lowest track, placed where
    # none of their columns comes near a column of the kit cells
    lassign [dict get $rows bounds] rx0 ry0 rx1 ry1
    set dy [expr {$lowest - $size(bottom) - [dict get $rows top]}]
    set edges [dict get $rows edges]
    set dx [lock_offset $exits $edges $rx0 $rx1 $width]

    set saved [magic::units]
    magic::units internal
    magic::getcell $replica child 0 0 parent $dx $dy
    magic::identify replica
    magic::units {*}$saved

    set shapes {}
    set half [expr {$size(column) / 2}]
    set track [expr {$size(track) / 2}]
    foreach net $lock_shared {
        lassign [dict get $exits $net] xk yk
        set xt [expr {[dict get $edges $net] + $dx}]
        set y [dict get $levels $net]

        # the kit cells' side: via2 on the exit node, whose m2 reaches past
        # it above and below, and m3 down to the track
        lappend shapes [vietile::draw::box m2 [expr {$xk - 32}] [expr {$yk - $size(margin)}] [expr {$xk + 32}] [expr {$yk + $size(margin)}]] \
            [vietile::draw::square via2 $xk $yk $size(via)] \
            [vietile::draw::box m3 [expr {$xk - $half}] [expr {$y - $half}] [expr {$xk + $half}] [expr {$yk + $half}]] \
            [vietile::draw::square via2 $xk $y $size(via)]

        # the rows' side: their column on up to the track
        lappend shapes [vietile::draw::box m3 [expr {$xt - $half}] [expr {[dict get $rows top] + $dy - $half}] \
                [expr {$xt + $half}] [expr {$y + $half}]] \
            [vietile::draw::square via2 $xt $y $size(via)]

        lappend shapes [vietile::draw::box m2 [expr {min($xk, $xt) - $size(margin)}] [expr {$y - $track}] \
            [expr {max($xk, $xt) + $size(margin)}] [expr {$y + $track}]]
    }

    # VDD: the kit cells' strap down to a wide m2 strap, and the rows' column
    # up to it
    set straps [dict get $kit straps]
    set xk [dict get $straps VDD]
    set xt [expr {[dict get $edges VDD] + $dx}]
    set low [expr {$supply_y - $size(supply) / 2}]
    set high [expr {$supply_y + $size(supply) / 2}]
    lappend shapes [vietile::draw::box m2 [expr {$xk - 30}] $low [expr {$xk + 30}] 0] \
        [vietile::draw::box m2 [expr {min($xk, $xt) - 30}] $low [expr {max($xk, $xt) + $size(margin) + 30}] $high] \
        [vietile::draw::box m3 [expr {$xt - $half}] [expr {[dict get $rows top] + $dy - $half}] \
            [expr {$xt + $half}] [expr {$supply_y + $half}]] \
        [vietile::draw::square via2 $xt $supply_y $size(via)]

    # VSS: m1 straps from the rows' top rail to the kit cells' lowest rail
    set rail_y [expr {[lindex [dict get $rows rails] end 1] + $dy}]
    foreach x0 [list 0 [expr {$width - $size(strap)}]] {
        lappend shapes [vietile::draw::box m1 $x0 $rail_y [expr {$x0 + $size(strap)}] 0]
    }
    vietile::draw::paint $shapes

    # the rows' nets that the benches probe, labelled in this cell
    set pins [dict get $rows pins]
    set labels {}
    foreach net {ton VBN} {
        lassign [dict get $pins $net] layer x0 y0 x1 y1
        set moved [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        vietile::draw::paint [list $moved]
        lappend labels [list $net {*}$moved]
    }
    vietile::draw::label $labels

    set bounds [vietile::draw::extent [list [list all 0 0 $width $height] \
        [list all [expr {$rx0 + $dx}] [expr {$ry0 + $dy}] [expr {$rx1 + $dx}] [expr {$ry1 + $dy}]]]]
    dict create bounds $bounds
}

# order of the shared nets by the x of their exits from the kit cells
proc vietile::tiler::lock_by_exit {exits a b} {
    expr {[lindex [dict get $exits $a] 0] - [lindex [dict get $exits $b] 0]}
}

# The x offset of the transistor rows, from X0 to X1 in their own cell, under
# the kit cells of WIDTH, at which no column of EDGES {net x} comes within
# the m3 pitch of an exit of EXITS {net {x y}}, with the shortest tracks
# from the exits to the columns of the same nets
proc vietile::tiler::lock_offset {exits edges x0 x1 width} {
    variable ::vietile::draw::rule
    set pitch $rule(column_pitch)
    set best ""
    for {set dx [expr {-$x0}]} {$dx + $x1 >= $width} {incr dx -5} {
        set clear 1
        set length 0
        dict for {net x} $edges {
            set x [expr {$x + $dx}]
            dict for {other exit} $exits {
                set gap [expr {abs($x - [lindex $exit 0])}]
                if {$gap < $pitch + 20} {
                    set clear 0
                    break
                }
            }
            if {!$clear} break
            if {[dict exists $exits $net]} {
                incr length [expr {abs($x - [lindex [dict get $exits $net] 0])}]
            }
        }
        if {$clear && ($best eq "" || $length < [lindex $best 1])} {
            set best [list $dx $length]
        }
    }
    if {$best eq ""} {
        error "bias lock: no place for the transistor rows clears the kit cells' exits"
    }
    lindex $best 0
}

# The transistor parts of the lock as four pairs of rows, from the bottom:
# the capacitor units of the TON ramp and the window's two halves, those of
# the extension, the four ramps from start to late, and the DAC
proc vietile::tiler::lock_pairs {parts} {
    set ramps {}
    foreach stage {ton extension half window} {
        foreach part {discharge trip output_first output_second} {
            lappend ramps [dict get $parts ${stage}_$part]
        }
    }
    list \
        [dict create n [concat [dict get $parts ton_units n] [dict get $parts half_units n] \
            [dict get $parts window_units n]]] \
        [dict create n [dict get $parts extension_units n]] \
        [dict create groups $ramps] \
        [dict create groups [mirror_groups $parts]]
}

# The kit cells of the lock as parts of rows from the bottom: each counter
# slice with the step gates of its bit at the end of its gate row, so that
# STEP_k, BIAS_k and the chain of the lowest set bit stay short, then the
# counter's end and the sequencer. Every cell of the schematic is placed
# once.
proc vietile::tiler::lock_kit_parts {description} {
    variable lock_order
    set counter [vietile::schematic::lock_counter_parts $description]
    set logic [vietile::schematic::lock_logic_parts]
    set steps [dict create]
    foreach entry [concat {*}[dict get $logic step]] {
        if {![regexp {^step_(?:lower_)?(\d+)$} [lindex $entry 0] - bit]} {
            set bit 0
        }
        dict lappend steps $bit $entry
    }
    set parts [dict create]
    dict for {part rows} $counter {
        if {[regexp {^slice_(\d+)$} $part - bit] && [dict exists $steps $bit]} {
            lset rows end [concat [lindex $rows end] [dict get $steps $bit]]
        }
        if {$part ne "end"} {
            dict set parts $part $rows
        }
    }
    foreach part $lock_order {
        if {[dict exists $counter $part]} {
            dict set parts $part [dict get $counter $part]
        } else {
            dict set parts $part [dict get $logic $part]
        }
    }
    set placed [lsort [lmap entry [concat {*}[concat {*}[dict values $parts]]] {lindex $entry 0}]]
    set listed [lsort [lmap entry [lindex [vietile::schematic::bias_lock $description] 2] {lindex $entry 0}]]
    if {$placed ne $listed} {
        error "bias lock: the rows hold [llength $placed] kit cells and the schematic [llength $listed]"
    }
    return $parts
}
