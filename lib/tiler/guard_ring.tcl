namespace eval vietile::tiler {}

# A closed guard ring of ring segments around BOUNDS {x0 y0 x1 y1}, in
# internal units, from the ring dict of a parameter file: kind, width,
# clearance between BOUNDS and the tap, and the longest straight piece. The
# plan holds shapes, pieces {shape side x0 y0 x1 y1} counterclockwise from
# the lower left corner, piece_shapes with the shapes of each piece, and the
# inner and outer bounds of the tap.
proc vietile::tiler::guard_ring {description bounds} {
    foreach key {kind width clearance segment} {
        if {![dict exists $description $key]} {
            error "guard ring: description has no $key"
        }
    }
    set kind [dict get $description kind]
    if {$kind ni {substrate well}} {
        error "guard ring: kind is substrate or well, not $kind"
    }
    set width [vietile::draw::u [dict get $description width]]
    set clearance [vietile::draw::u [dict get $description clearance]]
    set segment [vietile::draw::u [dict get $description segment]]
    if {$clearance < 0 || $segment < $width} {
        error "guard ring: clearance is negative or segment is shorter than width"
    }

    lassign $bounds x0 y0 x1 y1
    set inner [list [expr {$x0 - $clearance}] [expr {$y0 - $clearance}] \
        [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
    lassign $inner ix0 iy0 ix1 iy1
    set outer [list [expr {$ix0 - $width}] [expr {$iy0 - $width}] \
        [expr {$ix1 + $width}] [expr {$iy1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1

    # pieces counterclockwise
    set pieces [list [list corner bottom_left $ox0 $oy0 $ix0 $iy0]]
    foreach {low high} [split_side $ix0 $ix1 $segment] {
        lappend pieces [list straight bottom $low $oy0 $high $iy0]
    }
    lappend pieces [list corner bottom_right $ix1 $oy0 $ox1 $iy0]
    foreach {low high} [split_side $iy0 $iy1 $segment] {
        lappend pieces [list straight right $ix1 $low $ox1 $high]
    }
    lappend pieces [list corner top_right $ix1 $iy1 $ox1 $oy1]
    foreach {high low} [lreverse [split_side $ix0 $ix1 $segment]] {
        lappend pieces [list straight top $low $iy1 $high $oy1]
    }
    lappend pieces [list corner top_left $ox0 $iy1 $ix0 $oy1]
    foreach {high low} [lreverse [split_side $iy0 $iy1 $segment]] {
        lappend pieces [list straight left $ox0 $low $ix0 $high]
    }

    set piece_shapes {}
    foreach piece $pieces {
        lassign $piece shape side px0 py0 px1 py1
        if {$side in {left right}} {
            set drawn [vietile::draw::transpose \
                [vietile::leaf::ring_segment $shape $kind $width [expr {$py1 - $py0}]]]
        } else {
            set drawn [vietile::leaf::ring_segment $shape $kind $width [expr {$px1 - $px0}]]
        }
        lappend piece_shapes [vietile::draw::move $drawn $px0 $py0]
    }
    dict create shapes [concat {*}$piece_shapes] pieces $pieces piece_shapes $piece_shapes \
        inner $inner outer $outer
}

# LOW to HIGH in equal pieces no longer than SEGMENT, as a flat list of ends;
# a remainder of the grid goes one unit each to the first pieces
proc vietile::tiler::split_side {low high segment} {
    set length [expr {$high - $low}]
    set count [expr {max(1, ($length + $segment - 1) / $segment)}]
    set base [expr {$length / $count}]
    set extra [expr {$length % $count}]
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {$low + $base + ($index < $extra)}]
        lappend ends $low $next
        set low $next
    }
    return $ends
}
