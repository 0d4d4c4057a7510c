lappend auto_path $env(RING_LIB)
package require vietile

# sizes in internal units of 5 nm
set substrate {kind substrate width 0.33 clearance 0.34 segment 4.0}
set well {kind well width 0.33 clearance 0.5 segment 4.0}
set width 66

# Four nfets in one strip, centred on the origin. Their shapes span
# (-198, -165) to (198, 165), so a ring of the substrate description has
# its inner edge at (-266, -233) to (266, 233) and its outer edge at
# (-332, -299) to (332, 299).
proc row {} {
    set plan [vietile::draw::strip nfet_01v8 {S D S D S} [lrepeat 4 {G 1.0 0.15}]]
    set shapes [dict get $plan shapes]
    lassign [vietile::draw::extent $shapes] x0 y0 x1 y1
    vietile::draw::move $shapes [expr {-($x0 + $x1) / 2}] [expr {-($y0 + $y1) / 2}]
}

proc ring_around {description shapes} {
    vietile::tiler::guard_ring $description [vietile::draw::extent $shapes]
}

# RING less those of its pieces of SHAPE on SIDE whose order among them is
# in DROPPED
proc ring_without {ring shape side dropped} {
    set shapes {}
    set index 0
    foreach piece [dict get $ring pieces] drawn [dict get $ring piece_shapes] {
        if {[lrange $piece 0 1] eq [list $shape $side]} {
            set skip [expr {$index in $dropped}]
            incr index
            if {$skip} {
                continue
            }
        }
        lappend shapes {*}$drawn
    }
    return $shapes
}

# hand-drawn tap bars, joined along their edges where they meet
proc bars {left bottom right top} {
    global width
    list \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top] \
        [list $left [expr {$bottom + $width}] [expr {$left + $width}] [expr {$top - $width}]] \
        [list [expr {$right - $width}] [expr {$bottom + $width}] $right [expr {$top - $width}]]
}

proc tap {rectangles {layer psd}} {
    lmap rectangle $rectangles {
        list $layer {*}$rectangle
    }
}

# A bare pfet gate with diffusion on one side and its n-well over both and no
# further. It keeps its shape next to a substrate tap in the GDS, where an
# nfet would lose the part of its gate that the tap's implant covers.
proc gate {x0 y0 x1 y1 side} {
    set length [expr {$x1 - $x0}]
    if {$side eq "left"} {
        set diffusion [list pdiff [expr {$x0 - $length}] $y0 $x0 $y1]
    } else {
        set diffusion [list pdiff $x1 $y0 [expr {$x1 + $length}] $y1]
    }
    lassign [vietile::draw::extent [list $diffusion]] left bottom right top
    list [list nwell [expr {min($left, $x0)}] $y0 [expr {max($right, $x1)}] $y1] \
        $diffusion [list pfet $x0 $y0 $x1 $y1]
}

proc write_cell {cell shapes} {
    if {[catch {
        magic::load $cell
        vietile::draw::paint $shapes
        magic::gds write [file join $::env(RING_OUT) $cell.gds]
    } message]} {
        puts "paint $cell: $message"
        return
    }
    puts "paint $cell: written"
}

cd $env(RING_OUT)
set row [row]
set closed [ring_around $substrate $row]

# rings of the tiler
write_cell closed [concat $row [dict get $closed shapes]]
write_cell well_missing [concat $row [dict get $closed shapes]]
write_cell missing_first_corner [concat $row [ring_without $closed corner bottom_left 0]]

# seven straight pieces on the bottom side, the middle one left out
set fine [ring_around [dict replace $substrate segment 0.4] $row]
write_cell missing_segment [concat $row [ring_without $fine straight bottom 3]]

# transistors near the ring
write_cell against_inner_edge [concat $row [dict get $closed shapes] [gate 236 -100 266 100 left]]
write_cell one_step_outside [concat $row [dict get $closed shapes] [gate 333 -100 363 100 right]]
set single [dict get [vietile::draw::strip nfet_01v8 {S D} {{G 1.0 0.15}}] shapes]
write_cell transistor_outside [concat $row [dict get $closed shapes] [vietile::draw::move $single 432 0]]

# a well ring around the substrate ring, open on its right side
set outer [ring_around $well [dict get $closed shapes]]
write_cell two_rings_closed [concat $row [dict get $closed shapes] [dict get $outer shapes]]
write_cell two_rings_open [concat $row [dict get $closed shapes] [ring_without $outer straight right 0]]

# hand-drawn rings with the tiler's outer edge
lassign {-332 -299 332 299} left bottom right top
set ring [bars $left $bottom $right $top]
write_cell gap_closed [concat $row [tap $ring]]
write_cell no_transistor [tap $ring]
write_cell closed_with_stray [concat $row [tap $ring] [tap {{500 -100 566 100}}]]

set broken [lreplace $ring 1 1 \
    [list $left [expr {$top - $width}] 0 $top] [list 1 [expr {$top - $width}] $right $top]]
write_cell gap_one_step [concat $row [tap $broken]]
write_cell stray_tap_open [concat $row [tap $broken] [tap {{500 -100 566 100}}]]

set bridged [lreplace $ring 3 3 \
    [list [expr {$right - $width}] [expr {$bottom + $width}] $right -50] \
    [list [expr {$right - $width}] 50 $right [expr {$top - $width}]]]
set bridge [list [expr {$right - $width}] -80 $right 80]
write_cell metal_bridge [concat $row [tap $bridged] [list [list li {*}$bridge] [list m1 {*}$bridge]]]

# Two L-shaped pieces whose ends meet only at the lower right and upper
# left corners of the band.
set corners [list \
    [list $left $bottom [expr {$right - $width}] [expr {$bottom + $width}]] \
    [list $left [expr {$bottom + $width}] [expr {$left + $width}] [expr {$top - $width}]] \
    [list [expr {$left + $width}] [expr {$top - $width}] $right $top] \
    [list [expr {$right - $width}] [expr {$bottom + $width}] $right [expr {$top - $width}]]]
write_cell corner_touch [concat $row [tap $corners]]

# one piece with its upper left corner pinched to a point
set pinched [lreplace $ring 1 1 [list [expr {$left + $width}] [expr {$top - $width}] $right $top]]
write_cell corner_pinch [concat $row [tap $pinched]]

# The bottom side is two half-width bars that meet at a point on the centre
# line of the band, which neither bar covers.
set half [expr {$width / 2}]
set centred [list \
    [list $left [expr {$bottom + $half}] 0 [expr {$bottom + $width}]] \
    [list 0 $bottom $right [expr {$bottom + $half}]] \
    [list $left [expr {$top - $width}] $right $top] \
    [list $left [expr {$bottom + $width}] [expr {$left + $width}] [expr {$top - $width}]] \
    [list [expr {$right - $width}] [expr {$bottom + $half}] $right [expr {$top - $width}]]]
write_cell pinch_on_centre_line [concat $row [tap $centred]]

quit -noprompt
