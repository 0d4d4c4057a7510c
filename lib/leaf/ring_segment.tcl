namespace eval vietile::leaf {}

# One piece of a guard ring of KIND, substrate or well, in its own frame. A
# straight piece lies along x from 0 to LENGTH and a corner piece is a square,
# and both span y from 0 to WIDTH, in internal units. The li of a straight
# piece runs to both of its ends and the li of a corner crosses it both ways,
# so that pieces laid end to end share one li. A corner has no contact,
# because a cut needs 0.12 um of tap beyond it along the tap, which a square
# of the narrowest ring does not leave.
proc vietile::leaf::ring_segment {shape kind width {length 0}} {
    variable ::vietile::draw::rule
    if {$width < $rule(tap) || $width % 2} {
        error "ring segment: width [vietile::draw::um $width] um is below [vietile::draw::um $rule(tap)] um or off the 10 nm grid"
    }
    set half [expr {$width / 2}]
    switch -- $shape {
        straight {
            if {$length < $width} {
                error "ring segment: a straight piece of [vietile::draw::um $length] um is shorter than its width"
            }
            set shapes [vietile::draw::tap_along $kind 0 $length $half \
                -width $width -metal $half -ends 1]
            set along [list 0 $length]
        }
        corner {
            set diffusion [lindex [vietile::draw::tap_layers $kind] 0]
            set cut [expr {$rule(cut) / 2}]
            set shapes [list \
                [vietile::draw::box $diffusion 0 0 $width $width] \
                [vietile::draw::box li 0 [expr {$half - $cut}] $width [expr {$half + $cut}]] \
                [vietile::draw::box li [expr {$half - $cut}] 0 [expr {$half + $cut}] $width] \
                [vietile::draw::box m1 0 0 $width $width]]
            set along [list 0 $width]
        }
        default {
            error "ring segment: shape is straight or corner, not $shape"
        }
    }

    # n-well under a well tap, at least its minimum width across
    if {$kind eq "well"} {
        set margin [expr {max($rule(well_over_tap), ($rule(well_width) - $width + 1) / 2)}]
        lassign $along low high
        if {$shape eq "corner"} {
            set low [expr {$low - $margin}]
            set high [expr {$high + $margin}]
        }
        lappend shapes [vietile::draw::box nwell $low [expr {-$margin}] $high [expr {$width + $margin}]]
    }
    return $shapes
}
