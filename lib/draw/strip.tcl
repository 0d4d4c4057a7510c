namespace eval vietile::draw {
    variable devices {
        nfet_01v8     {diffusion ndiff contact ndc gate nfet    well {}}
        nfet_01v8_lvt {diffusion ndiff contact ndc gate nfetlvt well {}}
        pfet_01v8     {diffusion pdiff contact pdc gate pfet    well nwell}
    }
}

# Plan one run of diffusion with its fingers. NODES names the net of each
# diffusion node from left to right and GATES holds {net w l} in um for each
# finger between two nodes. The plan has its left diffusion edge on x = 0 and
# its row axis on y = 0, and its gate contacts on the -side given.
proc vietile::draw::strip {device nodes gates args} {
    variable devices
    variable rule
    set options [dict merge {-side top -top {} -well 1} $args]
    if {![dict exists $devices $device]} {
        error "strip: no layers for device $device"
    }
    if {[dict get $options -side] ni {top bottom}} {
        error "strip: -side is top or bottom"
    }
    set layers [dict get $devices $device]
    set count [llength $gates]
    if {$count == 0 || [llength $nodes] != $count + 1} {
        error "strip: [llength $nodes] nodes do not fit $count gates"
    }

    # fingers
    set nets {}
    set widths {}
    set lengths {}
    set bottoms {}
    set tops {}
    foreach gate $gates {
        lassign $gate net w l
        set width [u $w]
        set length [u $l]
        if {$width < $rule(min_width) || $length < $rule(min_length)} {
            error "strip: finger w $w l $l is below the minimum size"
        }
        lappend nets $net
        lappend widths $width
        lappend lengths $length
        lappend bottoms [expr {-($width / 2)}]
        lappend tops [expr {$width - $width / 2}]
    }
    set top [tcl::mathfunc::max {*}$tops]
    if {[dict get $options -top] ne ""} {
        set top [expr {max($top, [dict get $options -top])}]
    }

    # neighbours on one net share a poly bar
    set groups {}
    set group 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0 && [lindex $nets $i] ne [lindex $nets $i-1]} {
            incr group
        }
        lappend groups $group
    }

    # node widths
    set spans {}
    for {set j 0} {$j <= $count} {incr j} {
        if {$j == 0 || $j == $count} {
            lappend spans $rule(diffusion_end)
            continue
        }
        set span $rule(node)
        if {[lindex $widths $j-1] != [lindex $widths $j]} {
            set span [expr {max($span, $rule(node_step))}]
        }
        if {[lindex $groups $j-1] != [lindex $groups $j]} {
            set need $rule(poly_space)
            foreach i [list [expr {$j - 1}] $j] {
                set overhang [expr {max(0, $rule(pad_width) - [lindex $lengths $i])}]
                incr need [expr {($overhang + 1) / 2}]
            }
            set span [expr {max($span, $need)}]
        }
        lappend spans $span
    }

    # x positions
    set x 0
    set node_x {}
    set gate_x {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend node_x [list $x [incr x [lindex $spans $j]]]
        if {$j < $count} {
            lappend gate_x [list $x [incr x [lindex $lengths $j]]]
        }
    }
    set strip_width $x

    set diffusion [dict get $layers diffusion]
    set contact [dict get $layers contact]
    set half [expr {$rule(wire) / 2}]
    set shapes {}
    set node_terminals {}
    set gate_terminals {}

    # Where two fingers of unequal width meet, the wide part of the node keeps
    # the poly spacing from the narrow finger and the node is widened for the
    # diffusion overhang of the wide one.
    for {set j 0} {$j <= $count} {incr j} {
        lassign [lindex $node_x $j] x0 x1
        set neighbours {}
        if {$j > 0} {
            lappend neighbours [expr {$j - 1}]
        }
        if {$j < $count} {
            lappend neighbours $j
        }
        set low [tcl::mathfunc::max {*}[lmap i $neighbours {lindex $bottoms $i}]]
        set high [tcl::mathfunc::min {*}[lmap i $neighbours {lindex $tops $i}]]
        lappend shapes [box $diffusion $x0 $low $x1 $high]
        if {[llength $neighbours] == 2} {
            lassign $neighbours left right
            if {[lindex $widths $left] != [lindex $widths $right]} {
                set wide [expr {[lindex $widths $left] > [lindex $widths $right] ? $left : $right}]
                set from [expr {$wide == $left ? $x0 : $x0 + $rule(step)}]
                set to [expr {$wide == $right ? $x1 : $x1 - $rule(step)}]
                lappend shapes [box $diffusion $from [lindex $bottoms $wide] $to [lindex $tops $wide]]
            }
        }

        # contact, li, mcon and m1 strap
        if {$j == 0} {
            set c0 [expr {$x1 - $rule(cut_to_gate) - $rule(cut)}]
        } elseif {$j == $count} {
            set c0 [expr {$x0 + $rule(cut_to_gate)}]
        } else {
            set c0 [expr {$x0 + ($x1 - $x0 - $rule(cut)) / 2}]
        }
        set c1 [expr {$c0 + $rule(cut)}]
        set centre [expr {$c0 + $rule(cut) / 2}]
        set cut_low [expr {$low + $rule(diffusion_over_cut)}]
        set cut_high [expr {$high - $rule(diffusion_over_cut)}]
        lappend shapes [box $contact $c0 $cut_low $c1 $cut_high]
        lappend shapes [box li $c0 [expr {$cut_low - $rule(li_over_cut)}] \
            $c1 [expr {$cut_high + $rule(li_over_cut)}]]
        lappend shapes [box mcon $c0 $cut_low $c1 $cut_high]
        set strap [box m1 [expr {$centre - $half}] $low [expr {$centre + $half}] $high]
        lappend shapes $strap
        lappend node_terminals [list [lindex $nodes $j] $centre {*}[lrange $strap 1 4]]
    }

    # gates with their end caps, stems and contact pads
    set pad_low [expr {$top + $rule(pad_clearance)}]
    set pad_high [expr {$pad_low + $rule(pad_height)}]
    set pad_centre [expr {($pad_low + $pad_high) / 2}]
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $gate_x $i] x0 x1
        set low [lindex $bottoms $i]
        set high [lindex $tops $i]
        set length [lindex $lengths $i]
        set centre [expr {$x0 + $length / 2}]
        lappend shapes [box [dict get $layers gate] $x0 $low $x1 $high]
        lappend shapes [box poly $x0 [expr {$low - $rule(endcap)}] $x1 $low]
        lappend shapes [box poly $x0 $high $x1 $pad_low]
        if {$length >= $rule(pad_width)} {
            set p0 $x0
            set p1 $x1
        } else {
            set p0 [expr {$centre - $rule(pad_width) / 2}]
            set p1 [expr {$p0 + $rule(pad_width)}]
        }
        lappend pads [list $p0 $p1]
        lappend shapes [box poly $p0 $pad_low $p1 $pad_high]
        lappend shapes [square pc $centre $pad_centre $rule(cut)]
        lappend shapes [box li [expr {$centre - $rule(cut) / 2}] $pad_low \
            [expr {$centre + $rule(cut) / 2}] $pad_high]
        lappend shapes [square mcon $centre $pad_centre $rule(cut)]
        set pad [box m1 [expr {$centre - $half}] $pad_low [expr {$centre + $half}] $pad_high]
        lappend shapes $pad
        lappend gate_terminals [list [lindex $nets $i] $centre {*}[lrange $pad 1 4]]
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $groups $i] == [lindex $groups $i-1]} {
            lappend shapes [box poly [lindex $pads $i-1 0] $pad_low [lindex $pads $i 1] $pad_high]
            lappend shapes [box m1 [expr {[lindex $gate_terminals $i-1 1] - $half}] $pad_low \
                [expr {[lindex $gate_terminals $i 1] + $half}] $pad_high]
        }
    }

    if {[dict get $options -well]} {
        lappend shapes {*}[well $device $shapes]
    }

    # The first source track lies as close to the pads as the strap end over
    # its via allows. The first gate track lies on the pads.
    set source_origin [expr {$pad_low - $rule(metal_space) - $rule(via1_margin) - $rule(via1) / 2}]
    set plan [dict create shapes $shapes nodes $node_terminals gates $gate_terminals \
        width $strip_width top $top sign 1 source_origin $source_origin gate_origin $pad_centre]
    if {[dict get $options -side] eq "bottom"} {
        set plan [flip $plan]
    }
    return $plan
}

# the well over the diffusion of SHAPES, none for an nfet
proc vietile::draw::well {device shapes} {
    variable devices
    variable rule
    set layers [dict get $devices $device]
    if {[dict get $layers well] eq ""} {
        return {}
    }
    set inside [extent $shapes [list [dict get $layers diffusion] \
        [dict get $layers contact] [dict get $layers gate]]]
    lassign $inside x0 y0 x1 y1
    set margin $rule(well_over_diffusion)
    set x0 [expr {$x0 - $margin}]
    set y0 [expr {$y0 - $margin}]
    set x1 [expr {$x1 + $margin}]
    set y1 [expr {$y1 + $margin}]
    set short [expr {$rule(well_width) - ($y1 - $y0)}]
    if {$short > 0} {
        set y0 [expr {$y0 - $short / 2}]
        set y1 [expr {$y0 + $rule(well_width)}]
    }
    list [box [dict get $layers well] $x0 $y0 $x1 $y1]
}

# mirror a plan about its row axis
proc vietile::draw::flip {plan} {
    dict set plan shapes [move [dict get $plan shapes] 0 0 1]
    foreach key {nodes gates} {
        dict set plan $key [lmap terminal [dict get $plan $key] {
            lassign $terminal net x x0 y0 x1 y1
            list $net $x $x0 [expr {-$y1}] $x1 [expr {-$y0}]
        }]
    }
    foreach key {top source_origin gate_origin sign} {
        dict set plan $key [expr {-[dict get $plan $key]}]
    }
    return $plan
}

proc vietile::draw::shift {plan dx dy} {
    dict set plan shapes [move [dict get $plan shapes] $dx $dy]
    foreach key {nodes gates} {
        dict set plan $key [move_terminals [dict get $plan $key] $dx $dy]
    }
    foreach key {top source_origin gate_origin} {
        dict set plan $key [expr {[dict get $plan $key] + $dy}]
    }
    return $plan
}

proc vietile::draw::move_terminals {terminals dx dy} {
    lmap terminal $terminals {
        lassign $terminal net x x0 y0 x1 y1
        list $net [expr {$x + $dx}] [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

# Chain DEVICES {d g s w l fingers} into strips that share diffusion where a
# device starts on the node where the one before ended, and return them as
# {nodes gates} for vietile::draw::strip.
proc vietile::draw::chain {devices} {
    set strips {}
    set nodes {}
    set gates {}
    set count [llength $devices]
    for {set k 0} {$k < $count} {incr k} {
        set device [lindex $devices $k]
        foreach key {d g s w l fingers} {
            set $key [dict get $device $key]
        }
        if {[llength $nodes] && [lindex $nodes end] in [list $d $s]} {
            set first [lindex $nodes end]
        } else {
            if {[llength $nodes]} {
                lappend strips [list $nodes $gates]
            }
            set gates {}

            # start on the end that leaves the node the next device shares
            set first $s
            if {$k + 1 < $count} {
                set next [lindex $devices $k+1]
                set last [expr {$fingers % 2 ? $d : $s}]
                if {$last ni [list [dict get $next d] [dict get $next s]]} {
                    set first $d
                }
            }
            set nodes [list $first]
        }
        set other [expr {$first eq $d ? $s : $d}]
        for {set f 0} {$f < $fingers} {incr f} {
            lappend gates [list $g $w $l]
            lappend nodes [expr {$f % 2 ? $first : $other}]
        }
    }
    if {[llength $nodes]} {
        lappend strips [list $nodes $gates]
    }
    return $strips
}

proc vietile::draw::mirror {strip} {
    lassign $strip nodes gates
    list [lreverse $nodes] [lreverse $gates]
}
