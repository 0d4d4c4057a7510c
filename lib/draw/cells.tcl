namespace eval vietile::draw {
    variable tap_cell sky130_fd_sc_hd__tapvpwrvgnd_1
    variable fill_cells {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
}

# Places {name cell x mirror} of kit cells CELLS {name cell connections
# mirror} from x = 0, with a tap cell at the start, at the end, and before
# any cell that would reach farther than SPAN from the last tap. A cell
# whose mirror is 1 is turned left for right. Returns the places and the
# width.
proc vietile::draw::row_plan {prefix cells span} {
    variable tap_cell
    set tap [lindex [dict get [vietile::kit::macro $tap_cell] size] 0]
    set plan [list [list ${prefix}_tap_0 $tap_cell 0 0]]
    set x $tap
    set last $tap
    set taps 1
    foreach cell $cells {
        lassign $cell name kind connections mirror
        set width [lindex [dict get [vietile::kit::macro $kind] size] 0]
        if {$x + $width - $last > $span} {
            lappend plan [list ${prefix}_tap_$taps $tap_cell $x 0]
            incr taps
            incr x $tap
            set last $x
        }
        if {$x + $width - $last > $span} {
            error "row: $name is wider than the tap span"
        }
        lappend plan [list $name $kind $x [expr {$mirror eq "" ? 0 : $mirror}]]
        incr x $width
    }
    lappend plan [list ${prefix}_tap_$taps $tap_cell $x 0]
    incr x $tap
    list $plan $x
}

# fill cells from the end of PLAN to WIDTH
proc vietile::draw::fill_row {prefix plan end width} {
    variable fill_cells
    set count 0
    foreach cell $fill_cells {
        set size [lindex [dict get [vietile::kit::macro $cell] size] 0]
        while {$end + $size <= $width} {
            lappend plan [list ${prefix}_fill_$count $cell $end 0]
            incr count
            incr end $size
        }
    }
    if {$end != $width} {
        error "row: $width is off the site grid"
    }
    return $plan
}

proc vietile::draw::row_height {} {
    variable tap_cell
    lindex [dict get [vietile::kit::macro $tap_cell] size] 1
}

# Place the cells of PLAN in row ROW, turned upside down on odd rows so that
# neighbouring rows share a rail, and close the routing grid around their
# first metal, taking the nets of the pins from CONNECTIONS, a dict of
# each cell's {pin net ..}. Returns {name cell x y flip mirror} of each.
proc vietile::draw::place_row {row plan {connections {}}} {
    set height [row_height]
    set y [expr {$row * $height}]
    set flip [expr {$row % 2}]
    set saved [magic::units]
    magic::units internal
    set placed {}
    foreach entry $plan {
        lassign $entry name cell x mirror
        set right [expr {$x + [lindex [dict get [vietile::kit::macro $cell] size] 0]}]
        switch -- $flip$mirror {
            00 {magic::getcell $cell child 0 0 parent $x $y}
            10 {magic::getcell $cell v child 0 0 parent $x [expr {$y + $height}]}
            01 {magic::getcell $cell h child 0 0 parent $right $y}
            11 {magic::getcell $cell 180 child 0 0 parent $right [expr {$y + $height}]}
        }
        magic::identify $name
        set here [list $name $cell $x $y $flip $mirror]
        lappend placed $here
        set macro [vietile::kit::macro $cell]
        foreach box [dict get $macro obstructions] {
            vietile::grid::obstruct [placed_box $here $box] ""
        }
        set nets {VPWR VDD VGND VSS}
        if {[dict exists $connections $name]} {
            lappend nets {*}[dict get $connections $name]
        }
        foreach {pin net} $nets {
            foreach shape [cell_pin $here $pin] {
                if {[lindex $shape 0] eq "met1"} {
                    vietile::grid::obstruct [lrange $shape 1 4] $net
                }
            }
        }
    }
    magic::units {*}$saved
    return $placed
}

proc vietile::draw::placed_box {placed box} {
    lassign $placed name cell x y flip mirror
    lassign $box x0 y0 x1 y1
    if {$mirror} {
        set width [lindex [dict get [vietile::kit::macro $cell] size] 0]
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    if {$flip} {
        set top [expr {$y + [row_height]}]
        return [list [expr {$x + $x0}] [expr {$top - $y1}] [expr {$x + $x1}] [expr {$top - $y0}]]
    }
    list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

# shapes {layer x0 y0 x1 y1} of PIN of a placed cell, on li1 and met1
proc vietile::draw::cell_pin {placed pin} {
    set pins [dict get [vietile::kit::macro [lindex $placed 1]] pins]
    if {![dict exists $pins $pin]} {
        error "[lindex $placed 0]: [lindex $placed 1] has no pin $pin"
    }
    set shapes {}
    foreach shape [dict get $pins $pin] {
        if {[lindex $shape 0] ni {li1 met1}} continue
        lappend shapes [list [lindex $shape 0] {*}[placed_box $placed [lrange $shape 1 4]]]
    }
    return $shapes
}

# Place the cells of PLAN in row ROW and reach every pin of CELLS {name
# cell {pin net ..}} from the routing grid. Returns the nets that are not
# named in SHARED, which stay in the row. The pins of shared nets keep the
# m2 above them, so that they can leave the row.
proc vietile::draw::reach_row {row plan cells shared} {
    set connections [dict create]
    foreach cell $cells {
        dict set connections [lindex $cell 0] [lindex $cell 2]
    }
    set local {}
    foreach entry [place_row $row $plan $connections] {
        set name [lindex $entry 0]
        if {![dict exists $connections $name]} continue
        foreach {pin net} [dict get $connections $name] {
            lassign [vietile::grid::access $net [cell_pin $entry $pin] $name/$pin] i j
            if {$net ni $shared} {
                lappend local $net
            } else {
                vietile::grid::reserve $net $i $j
            }
        }
    }
    lsort -unique $local
}
