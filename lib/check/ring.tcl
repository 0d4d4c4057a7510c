source [file join [file dirname [info script]] layout.tcl]

namespace eval vietile::check::ring {
    namespace path ::vietile::check::layout
    variable taps {
        substrate {psubstratepdiff psubstratepcontact mvpsubstratepdiff mvpsubstratepcontact}
        well {nsubstratendiff nsubstratencontact mvnsubstratendiff mvnsubstratencontact}
    }
}

# rings of a cell in the parameter file
proc vietile::check::ring::rings {parameters cell} {
    variable taps
    set description [vietile::parameters::cell $parameters $cell]
    set found {}
    set kinds {}
    foreach key [vietile::parameters::entries $description ring] {
        set value [dict get $description $key]
        if {[catch {dict size $value}]} {
            error "cell $cell: $key is not a list of keys and values"
        }
        foreach name {kind width} {
            if {![dict exists $value $name]} {
                error "cell $cell: $key has no $name"
            }
        }
        set kind [dict get $value kind]
        set width [dict get $value width]
        if {![dict exists $taps $kind]} {
            error "cell $cell: $key has kind $kind, not substrate or well"
        }
        if {![string is double -strict $width] || $width <= 0} {
            error "cell $cell: $key has width $width, not a size in um"
        }
        if {$kind in $kinds} {
            error "cell $cell lists two $kind rings"
        }
        lappend kinds $kind
        lappend found [list $key $kind $width]
    }
    if {![llength $found]} {
        error "cell $cell has no ring in the parameter file"
    }
    return $found
}

proc vietile::check::ring::by_corner {first second} {
    lassign [dict get $first bounds] ax ay
    lassign [dict get $second bounds] bx by
    expr {$ax != $bx ? ($ax < $bx ? -1 : 1) : ($ay < $by ? -1 : $ay > $by)}
}

# transistors and taps of the flattened cell
proc vietile::check::ring::read_layout {gds cell work} {
    variable taps
    set flat [flatten_cell $gds $cell $work ring]
    lassign [grid_scale] internal_per_lambda internal_per_um
    set layers [read_mag [file join $work $flat.mag] $internal_per_lambda]

    # one transistor per region of a fet type
    set rectangles {}
    set keys {}
    foreach layer [layers_of $layers [magic::tech layers allfets]] {
        foreach rectangle [dict get $layers $layer] {
            lappend rectangles $rectangle
            lappend keys $layer
        }
    }
    if {![llength $rectangles]} {
        error "cell $cell holds no transistor"
    }
    set gates [dict create]
    foreach rectangle $rectangles region [regions $rectangles $keys] {
        dict lappend gates $region $rectangle
    }
    set transistors {}
    dict for {region list} $gates {
        lappend transistors [dict create rectangles $list bounds [bounds $list]]
    }
    set transistors [lsort -command [namespace current]::by_corner $transistors]

    # taps by kind
    set found [dict create]
    dict for {kind types} $taps {
        dict set found $kind {}
        foreach layer [layers_of $layers $types] {
            dict lappend found $kind {*}[dict get $layers $layer]
        }
    }
    dict create transistors $transistors taps $found per_um $internal_per_um
}

proc vietile::check::ring::within {rectangle bounds} {
    lassign $rectangle x0 y0 x1 y1
    lassign $bounds left bottom right top
    expr {$x0 >= $left && $y0 >= $bottom && $x1 <= $right && $y1 <= $top}
}

proc vietile::check::ring::strictly_within {rectangle bounds} {
    lassign $rectangle x0 y0 x1 y1
    lassign $bounds left bottom right top
    expr {$x0 > $left && $y0 > $bottom && $x1 < $right && $y1 < $top}
}

# Indices of the TRANSISTORS that PIECE keeps out of a fill from outside.
# The grid is compressed to the edges of the piece and of the gates, with a
# frame of free cells around it and a blocked border beyond the frame.
proc vietile::check::ring::enclosed {piece transistors} {
    set bounds [bounds $piece]
    set candidates {}
    set index 0
    foreach transistor $transistors {
        if {[strictly_within [dict get $transistor bounds] $bounds]} {
            lappend candidates $index
        }
        incr index
    }
    if {![llength $candidates]} {
        return {}
    }

    # compressed grid
    lassign $bounds left bottom right top
    set xs [list [expr {$left - 1}] [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] [expr {$top + 1}]]
    set rectangles $piece
    foreach index $candidates {
        lappend rectangles {*}[dict get [lindex $transistors $index] rectangles]
    }
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set column 1
    foreach x $xs {
        set column_of($x) $column
        incr column
    }
    set row 1
    foreach y $ys {
        set row_of($y) $row
        incr row
    }
    set columns [expr {[llength $xs] + 1}]
    set rows [expr {[llength $ys] + 1}]

    # blocked border, free inside
    set state [lrepeat [expr {$columns * $rows}] 1]
    for {set i 1} {$i < $columns - 1} {incr i} {
        for {set j 1} {$j < $rows - 1} {incr j} {
            lset state [expr {$i * $rows + $j}] 0
        }
    }
    foreach rectangle $piece {
        lassign $rectangle x0 y0 x1 y1
        for {set i $column_of($x0)} {$i < $column_of($x1)} {incr i} {
            for {set j $row_of($y0)} {$j < $row_of($y1)} {incr j} {
                lset state [expr {$i * $rows + $j}] 1
            }
        }
    }

    # Free cells fill with diagonal steps too, so paint that meets only at
    # a corner lets the fill through.
    set steps [list -1 1 -$rows $rows [expr {-$rows - 1}] [expr {-$rows + 1}] \
        [expr {$rows - 1}] [expr {$rows + 1}]]
    set start [expr {$rows + 1}]
    lset state $start 2
    set queue [list $start]
    for {set position 0} {$position < [llength $queue]} {incr position} {
        set cell [lindex $queue $position]
        foreach step $steps {
            set next [expr {$cell + $step}]
            if {[lindex $state $next] == 0} {
                lset state $next 2
                lappend queue $next
            }
        }
    }

    # gates the fill did not reach
    set kept {}
    foreach index $candidates {
        set reached 0
        foreach rectangle [dict get [lindex $transistors $index] rectangles] {
            lassign $rectangle x0 y0 x1 y1
            for {set i $column_of($x0)} {$i < $column_of($x1) && !$reached} {incr i} {
                for {set j $row_of($y0)} {$j < $row_of($y1)} {incr j} {
                    if {[lindex $state [expr {$i * $rows + $j}]] == 2} {
                        set reached 1
                        break
                    }
                }
            }
        }
        if {!$reached} {
            lappend kept $index
        }
    }
    return $kept
}

# stretches of FROM to TO along one axis that no interval of COVERED covers
proc vietile::check::ring::uncovered {covered from to} {
    set stretches {}
    set reach $from
    foreach interval [lsort -real -index 0 $covered] {
        lassign $interval low high
        if {$low > $reach} {
            lappend stretches [list $reach [expr {min($low, $to)}]]
        }
        set reach [expr {max($reach, $high)}]
        if {$reach >= $to} {
            break
        }
    }
    if {$reach < $to} {
        lappend stretches [list $reach $to]
    }
    lmap stretch $stretches {
        if {[lindex $stretch 1] <= [lindex $stretch 0]} continue
        set stretch
    }
}

# The centre line of a band of WIDTH inside BOUNDS is walked counterclockwise
# from its lower left corner. Returns the middle of the first stretch that no
# rectangle of TAPS covers, or nothing.
proc vietile::check::ring::gap {taps bounds width} {
    lassign $bounds x0 y0 x1 y1
    set half [expr {$width / 2.0}]
    set left [expr {$x0 + $half}]
    set bottom [expr {$y0 + $half}]
    set right [expr {$x1 - $half}]
    set top [expr {$y1 - $half}]
    if {$left >= $right || $bottom >= $top} {
        return {}
    }

    # sides as {axis across start end}, the walk running from start to end
    set sides [list [list x $bottom $left $right] [list y $right $bottom $top] \
        [list x $top $right $left] [list y $left $top $bottom]]
    set stretches {}
    set offset 0.0
    foreach side $sides {
        lassign $side axis across start end
        set sign [expr {$end >= $start ? 1 : -1}]
        set covered {}
        foreach rectangle $taps {
            lassign $rectangle rx0 ry0 rx1 ry1
            if {$axis eq "x"} {
                lassign [list $rx0 $rx1 $ry0 $ry1] low high cross_low cross_high
            } else {
                lassign [list $ry0 $ry1 $rx0 $rx1] low high cross_low cross_high
            }
            if {$across <= $cross_low || $across >= $cross_high} {
                continue
            }
            set a [expr {$sign * ($low - $start)}]
            set b [expr {$sign * ($high - $start)}]
            lappend covered [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
        }
        set length [expr {abs($end - $start)}]
        foreach stretch [uncovered $covered 0.0 $length] {
            lassign $stretch a b
            lappend stretches [list [expr {$offset + $a}] [expr {$offset + $b}]]
        }
        set offset [expr {$offset + $length}]
    }
    if {![llength $stretches]} {
        return {}
    }

    # stretches that run on around a corner, or past the start, are one
    set joined [list [lindex $stretches 0]]
    foreach stretch [lrange $stretches 1 end] {
        if {[lindex $stretch 0] == [lindex $joined end 1]} {
            lset joined end 1 [lindex $stretch 1]
        } else {
            lappend joined $stretch
        }
    }
    lassign [lindex $joined 0] first_start first_end
    lassign [lindex $joined end] last_start last_end
    if {[llength $joined] > 1 && $first_start == 0 && $last_end == $offset} {
        set joined [list [list [expr {$last_start - $offset}] $first_end] {*}[lrange $joined 1 end-1]]
    }
    lassign [lindex $joined 0] a b
    set middle [expr {fmod(($a + $b) / 2.0 + $offset, $offset)}]

    # back to a point of the line
    foreach side $sides {
        lassign $side axis across start end
        set length [expr {abs($end - $start)}]
        if {$middle <= $length} {
            set along [expr {$start + ($end >= $start ? $middle : -$middle)}]
            if {$axis eq "x"} {
                return [list $along $across]
            }
            return [list $across $along]
        }
        set middle [expr {$middle - $length}]
    }
    return {}
}

# The largest of PIECES and those that overlap it, or one another in turn,
# so that a stray tap beside the ring does not move the walk.
proc vietile::check::ring::around {pieces} {
    set sized [lmap piece $pieces {
        lassign [bounds $piece] x0 y0 x1 y1
        list [expr {double($x1 - $x0) * ($y1 - $y0)}] $piece
    }]
    set sized [lsort -real -decreasing -index 0 $sized]
    set kept [list [lindex $sized 0 1]]
    set others [lmap entry [lrange $sized 1 end] {lindex $entry 1}]
    set grown 1
    while {$grown} {
        set grown 0
        lassign [bounds [concat {*}$kept]] left bottom right top
        set rest {}
        foreach piece $others {
            lassign [bounds $piece] x0 y0 x1 y1
            if {$x0 <= $right && $x1 >= $left && $y0 <= $top && $y1 >= $bottom} {
                lappend kept $piece
                set grown 1
            } else {
                lappend rest $piece
            }
        }
        set others $rest
    }
    return $kept
}

# one ring
proc vietile::check::ring::check_ring {title kind width layout} {
    set per_um [expr {double([dict get $layout per_um])}]
    set transistors [dict get $layout transistors]
    set taps [dict get $layout taps $kind]
    set total [llength $transistors]
    set gate_bounds [bounds [lmap transistor $transistors {
        dict get $transistor bounds
    }]]

    # Only pieces that reach beyond the gates can go around them.
    set pieces [dict create]
    foreach rectangle $taps region [regions $taps [lrepeat [llength $taps] tap]] {
        dict lappend pieces $region $rectangle
    }
    set outer {}
    dict for {region piece} $pieces {
        foreach rectangle $piece {
            if {![within $rectangle $gate_bounds]} {
                lappend outer $piece
                break
            }
        }
    }
    if {![llength $outer]} {
        return [list "$title: not found, no $kind tap lies outside the transistors" 1]
    }

    # piece that keeps the most transistors out of the fill
    set best {}
    set best_piece {}
    foreach piece $outer {
        set kept [enclosed $piece $transistors]
        if {[llength $kept] > [llength $best]} {
            set best $kept
            set best_piece $piece
        }
    }
    if {[llength $best] == $total} {
        lassign [bounds $best_piece] x0 y0 x1 y1
        return [list [format "%s: closed, %s tap around %d transistors, %.3f um x %.3f um" \
            $title $kind $total [expr {($x1 - $x0) / $per_um}] [expr {($y1 - $y0) / $per_um}]] 0]
    }
    if {[llength $best]} {
        set index 0
        while {$index in $best} {
            incr index
        }
        lassign [dict get [lindex $transistors $index] bounds] x0 y0 x1 y1
        set outside [expr {$total - [llength $best]}]
        return [list [format "%s: closed, but %d of %d transistors %s outside it, the first at (%.4f, %.4f) um" \
            $title $outside $total [expr {$outside == 1 ? "lies" : "lie"}] \
            [expr {($x0 + $x1) / 2.0 / $per_um}] [expr {($y0 + $y1) / 2.0 / $per_um}]] 1]
    }

    set located [gap $taps [bounds [concat {*}[around $outer]]] \
        [expr {round($width * $per_um)}]]
    if {![llength $located]} {
        return [list "$title: open, gap not located" 1]
    }
    lassign $located x y
    list [format "%s: open, gap at (%.4f, %.4f) um" $title [expr {$x / $per_um}] [expr {$y / $per_um}]] 1
}

proc vietile::check::ring::check {gds cell rings work} {
    set layout [read_layout $gds $cell $work]
    set failed 0
    foreach ring $rings {
        lassign $ring key kind width
        lassign [check_ring "ring $cell $key" $kind $width $layout] line bad
        puts $line
        if {$bad} {
            set failed 1
        }
    }
    return $failed
}

proc vietile::check::ring::main {gds cell parameter_file work} {
    verdict ring $gds $cell $parameter_file $work rings check
}
