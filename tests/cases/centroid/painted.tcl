set transposed 0

proc micron {value} {
    format %.3fum $value
}

proc place {x1 y1 x2 y2} {
    if {$::transposed} {
        box [micron $y1] [micron $x1] [micron $y2] [micron $x2]
    } else {
        box [micron $x1] [micron $y1] [micron $x2] [micron $y2]
    }
}

proc rectangle {type x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $type
}

proc label_at {name x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c poly
}

# Each finger is 2 um wide and 0.5 um long. A shift moves one finger by
# {index dx dy} in um without moving its neighbours. A split cuts the poly
# that joins the A fingers at its middle and labels both halves.
proc paint_pair {cell pattern {shift {}} {split 0}} {
    load $cell
    set width 2.0
    set length 0.5
    set spacing 0.5
    set pitch [expr {$length + $spacing}]
    set top [expr {$width / 2 + 0.6}]
    set bottom [expr {-$width / 2 - 0.6}]

    set fingers {}
    set index 0
    foreach letter $pattern {
        set x [expr {$spacing + $index * $pitch}]
        set y [expr {-$width / 2}]
        if {[llength $shift] && [lindex $shift 0] == $index} {
            set x [expr {$x + [lindex $shift 1]}]
            set y [expr {$y + [lindex $shift 2]}]
        }
        lappend fingers [list $letter $x $y]
        incr index
    }

    foreach finger $fingers {
        lassign $finger letter x y
        rectangle ndiff [expr {$x - $spacing}] $y [expr {$x + $length + $spacing}] [expr {$y + $width}]
    }
    set dummies 0
    foreach finger $fingers {
        lassign $finger letter x y
        set x2 [expr {$x + $length}]
        rectangle nfetlvt $x $y $x2 [expr {$y + $width}]
        switch -- $letter {
            A { rectangle poly $x [expr {$y + $width}] $x2 [expr {$top + 0.3}] }
            B { rectangle poly $x [expr {$bottom - 0.3}] $x2 $y }
            D {
                rectangle poly $x [expr {$y + $width}] $x2 [expr {$top - 0.2}]
                label_at VSS[incr dummies] $x [expr {$top - 0.4}] $x2 [expr {$top - 0.2}]
            }
        }
    }

    set end [expr {[llength $pattern] * $pitch + $spacing}]
    rectangle poly 0 $top $end [expr {$top + 0.3}]
    rectangle poly 0 [expr {$bottom - 0.3}] $end $bottom
    label_at INP 0 $top 0.2 [expr {$top + 0.3}]
    if {$split} {
        set middle [expr {$end / 2}]
        place [expr {$middle - 0.2}] $top [expr {$middle + 0.2}] [expr {$top + 0.3}]
        erase poly
        label_at INP [expr {$end - 0.2}] $top $end [expr {$top + 0.3}]
    }
    label_at INN 0 [expr {$bottom - 0.3}] 0.2 $bottom
    save $cell
}

# The input nets are labelled again in the parent, as a cell labels its ports.
proc upright_pair {cell pattern} {
    set ::transposed 1
    paint_pair ${cell}_row $pattern
    load $cell
    box 0 0 0 0
    getcell ${cell}_row child 0 0 parent 0 0
    label_at INP 0 1.6 0.2 1.9
    label_at INN 0 -1.9 0.2 -1.6
    set ::transposed 0
    save $cell
}

proc write_layout {cell} {
    load $cell
    gds write [file join $::env(CENTROID_OUT) $cell.gds]
}

cd $env(CENTROID_OUT)

# offsets finer than a finger pitch, which the tiler can't draw
paint_pair at_limit {D A B B A D} {4 0.010 0}
paint_pair past_limit_x {D A B B A D} {4 0.015 0}
paint_pair past_limit_y {D A B B A D} {4 0 0.015}
paint_pair split_input {D A B B A D} {} 1
# a row along y inside a subcell
upright_pair upright {D A B B A D}
upright_pair upright_off {D A B A B D}

foreach cell {at_limit past_limit_x past_limit_y split_input upright upright_off} {
    write_layout $cell
}
quit -noprompt
