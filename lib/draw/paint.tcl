namespace eval vietile::draw {
    variable per_um 200

    # sky130 rules and wiring sizes in internal units of 5 nm
    variable rule
    array set rule {
        cut 34
        cut_to_gate 11
        diffusion_over_cut 12
        diffusion_end 53
        diffusion_space 54
        node 56
        node_step 65
        step 15
        endcap 26
        li_over_cut 16
        pad_clearance 38
        pad_height 66
        pad_width 54
        poly_space 42
        well_over_diffusion 36
        well_over_tap 36
        well_to_ndiff 68
        well_width 168
        min_width 84
        min_length 30
        wire 52
        track 56
        track_pitch 84
        metal_space 28
        via1 52
        via1_margin 6
        via2 56
        via2_margin 9
        column 66
        column_pitch 126
        column_length 146
        tap 66
        tap_cut_margin 24
        tap_li_margin 8
        rail 82
    }
}

# Geometry is kept in internal units as plain integers, in lists of shapes
# {layer x0 y0 x1 y1} and labels {text layer x0 y0 x1 y1}.

proc vietile::draw::u {microns} {
    variable per_um
    set scaled [expr {$microns * $per_um}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "$microns um is off the 5 nm grid"
    }
    return $rounded
}

proc vietile::draw::um {units} {
    variable per_um
    format %.3f [expr {$units / double($per_um)}]
}

proc vietile::draw::box {layer x0 y0 x1 y1} {
    list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc vietile::draw::square {layer x y width} {
    set left [expr {$x - $width / 2}]
    set bottom [expr {$y - $width / 2}]
    box $layer $left $bottom [expr {$left + $width}] [expr {$bottom + $width}]
}

# shift by DX DY, after a mirror about y = 0 when FLIP
proc vietile::draw::move {shapes dx dy {flip 0}} {
    lmap shape $shapes {
        lassign [lrange $shape end-3 end] x0 y0 x1 y1
        if {$flip} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        list {*}[lrange $shape 0 end-4] [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

# mirror about the line y = x
proc vietile::draw::transpose {shapes} {
    lmap shape $shapes {
        lassign [lrange $shape end-3 end] x0 y0 x1 y1
        list {*}[lrange $shape 0 end-4] $y0 $x0 $y1 $x1
    }
}

proc vietile::draw::extent {shapes {layers {}}} {
    set found {}
    foreach shape $shapes {
        if {[llength $layers] && [lindex $shape 0] ni $layers} {
            continue
        }
        lassign [lrange $shape end-3 end] x0 y0 x1 y1
        if {![llength $found]} {
            set found [list $x0 $y0 $x1 $y1]
            continue
        }
        lassign $found left bottom right top
        set found [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] \
            [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
    }
    return $found
}

# layer by layer, from the wells up
proc vietile::draw::paint {shapes} {
    set order {
        nwell ndiff pdiff psd nsd poly nfet nfetlvt pfet
        ndc pdc psc nsc pc li mcon m1 via1 m2 via2 m3
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "paint: no place for layer [lindex $shape 0]"
        }
    }
    set saved [magic::units]
    magic::units internal
    foreach layer $order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                magic::box values {*}[lrange $shape 1 4]
                magic::paint $layer
            }
        }
    }
    magic::units {*}$saved
}

proc vietile::draw::label {labels} {
    set saved [magic::units]
    magic::units internal
    foreach entry $labels {
        lassign $entry text layer x0 y0 x1 y1
        magic::box values $x0 $y0 $x1 $y1
        magic::label $text c $layer
    }
    magic::units {*}$saved
}

proc vietile::draw::port {index text layer x0 y0 x1 y1 class use} {
    set saved [magic::units]
    magic::units internal
    magic::box values $x0 $y0 $x1 $y1
    magic::label $text c $layer
    magic::port make $index
    magic::port class $class
    magic::port use $use
    magic::units {*}$saved
}

# Label every net of LABELS {net {layer x0 y0 x1 y1}}, and make the ports
# PORTS {{net class use} ..} in their order on their labels. Returns the pins
# {net {layer x0 y0 x1 y1}}.
proc vietile::draw::ports {owner labels ports} {
    set port_nets [lmap port $ports {lindex $port 0}]
    set inner {}
    dict for {net place} $labels {
        if {$net ni $port_nets} {
            lappend inner [list $net {*}$place]
        }
    }
    label $inner
    set index 0
    set pins [dict create]
    foreach entry $ports {
        lassign $entry net class use
        if {![dict exists $labels $net]} {
            error "$owner: port $net has no metal to carry its label"
        }
        port [incr index] $net {*}[dict get $labels $net] $class $use
        dict set pins $net [dict get $labels $net]
    }
    return $pins
}

proc vietile::draw::open {cell} {
    magic::load $cell
}
