source [file join [file dirname [info script]] layout.tcl]

namespace eval vietile::check::centroid {
    namespace path ::vietile::check::layout
    variable tolerance 0.005
}

# extraction records
proc vietile::check::centroid::read_ext {path} {
    if {![file readable $path]} {
        error "extraction wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set devices {}
    set equivalent {}
    set header 0
    foreach line $lines {
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        switch -- [lindex $fields 0] {
            tech {
                set header 1
            }
            equiv {
                if {[llength $fields] != 3} {
                    error "$path: unparsed line: $line"
                }
                lappend equivalent [string trim [lindex $fields 1] \"] [string trim [lindex $fields 2] \"]
            }
            device {
                lappend devices [read_device $path $line $fields]
            }
        }
    }
    if {!$header} {
        error "$path is not an extraction file"
    }
    dict create devices $devices equivalent $equivalent
}

proc vietile::check::centroid::read_device {path line fields} {
    if {[llength $fields] < 9} {
        error "$path: unparsed device line: $line"
    }
    lassign $fields - class model x y
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {
        error "$path: unparsed device position: $line"
    }
    set device [dict create class $class model $model x $x y $y]
    set nodes {}
    foreach field [lrange $fields 7 end] {
        if {[string index $field 0] eq "\""} {
            lappend nodes [string trim $field \"]
        } elseif {![llength $nodes] && [regexp {^(\w+)=(.*)$} $field - key value]} {
            dict set device $key $value
        }
    }
    if {[llength $nodes] < 2} {
        error "$path: device without substrate and gate: $line"
    }
    dict set device gate [lindex $nodes 1]
    return $device
}

proc vietile::check::centroid::shape_of {rectangles} {
    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set piece [expr {double($x2 - $x1) * ($y2 - $y1)}]
        set area [expr {$area + $piece}]
        set sum_x [expr {$sum_x + $piece * ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + $piece * ($y1 + $y2) / 2.0}]
    }
    if {$area <= 0} {
        error "a gate region has no area"
    }
    dict create area $area x [expr {$sum_x / $area}] y [expr {$sum_y / $area}] \
        bounds [bounds $rectangles]
}

# Gate regions join only with paint of their own type. Islands are joined
# diffusion, gates and diffusion contacts, each a stretch of active area.
proc vietile::check::centroid::geometry {layers gate_types diffusion_types} {
    set rectangles {}
    set gate_keys {}
    dict for {layer pieces} $layers {
        set gate [expr {$layer in $gate_types}]
        if {!$gate && $layer ni $diffusion_types} {
            continue
        }
        foreach piece $pieces {
            lappend rectangles $piece
            lappend gate_keys [expr {$gate ? $layer : ""}]
        }
    }
    set gate_region [regions $rectangles $gate_keys]
    set island_region [regions $rectangles [lrepeat [llength $rectangles] island]]

    set pieces [dict create]
    set islands [dict create]
    foreach rectangle $rectangles key $gate_keys gate $gate_region island $island_region {
        dict lappend islands $island $rectangle
        if {$key ne ""} {
            dict lappend pieces $gate $rectangle
            dict set island_of $gate $island
            dict set layer_of $gate $key
        }
    }
    set gates {}
    dict for {gate list} $pieces {
        lappend gates [dict merge [shape_of $list] [dict create rectangles $list \
            island [dict get $island_of $gate] layer [dict get $layer_of $gate]]]
    }
    set bounds [dict map {island list} $islands {dict get [shape_of $list] bounds}]
    dict create gates $gates islands $bounds
}

proc vietile::check::centroid::inside {rectangles x y} {
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# Each transistor record gives the lower left corner of its gate region, so
# its gate is the region that holds the unit square above and right of it.
proc vietile::check::centroid::attach {gates devices} {
    set index 0
    array set near {}
    foreach gate $gates {
        foreach cell [buckets [dict get $gate bounds]] {
            lappend near($cell) $index
        }
        incr index
    }

    set problems {}
    foreach device $devices {
        if {[dict get $device class] ni {msubckt mosfet fet asymmetric}} {
            continue
        }
        set x [expr {[dict get $device x] + 0.5}]
        set y [expr {[dict get $device y] + 0.5}]
        set where "[dict get $device model] at ([dict get $device x], [dict get $device y])"
        set found -1
        set cell [lindex [buckets [list $x $y $x $y]] 0]
        if {[info exists near($cell)]} {
            foreach index $near($cell) {
                if {[inside [dict get [lindex $gates $index] rectangles] $x $y]} {
                    set found $index
                    break
                }
            }
        }
        if {$found < 0} {
            lappend problems "transistor $where lies on no gate region"
            continue
        }
        set gate [lindex $gates $found]
        if {[dict exists $gate model]} {
            lappend problems "transistor $where shares its gate region with another"
            continue
        }
        if {![dict exists $device w] || ![dict exists $device l]} {
            lappend problems "transistor $where has no w and l"
            continue
        }
        set extracted [expr {double([dict get $device w]) * [dict get $device l]}]
        set drawn [dict get $gate area]
        if {$extracted <= 0 || abs($drawn - $extracted) > 0.01 * $extracted} {
            lappend problems "transistor $where has a w*l of $extracted but a gate area of $drawn"
            continue
        }
        dict set gate model [dict get $device model]
        dict set gate net [dict get $device gate]
        lset gates $found $gate
    }
    list $gates $problems
}

proc vietile::check::centroid::net_of {canonical name} {
    if {[dict exists $canonical $name]} {
        return [dict get $canonical $name]
    }
    return $name
}

proc vietile::check::centroid::canonical_nets {equivalent} {
    set canonical [dict create]
    foreach {first second} $equivalent {
        set a [net_of $canonical $first]
        set b [net_of $canonical $second]
        if {$a eq $b} {
            continue
        }
        dict for {name target} $canonical {
            if {$target eq $b} {
                dict set canonical $name $a
            }
        }
        dict set canonical $first $a
        dict set canonical $second $a
    }
    return $canonical
}

proc vietile::check::centroid::by_position {key first second} {
    expr {[dict get $first $key] < [dict get $second $key] ? -1 :
        [dict get $first $key] > [dict get $second $key]}
}

# The row holds the islands of the fingers and every island in line with
# them that lies within a finger pitch of the row, since the tiler breaks the
# diffusion where two fingers can't share a node.
proc vietile::check::centroid::row_of {gates islands fingers along low high} {
    if {$along eq "x"} {
        lassign {0 2 1 3} start end cross_start cross_end
    } else {
        lassign {1 3 0 2} start end cross_start cross_end
    }
    set positions [lsort -real -unique [lmap finger $fingers {dict get $finger $along}]]
    set pitch Inf
    foreach earlier [lrange $positions 0 end-1] later [lrange $positions 1 end] {
        set pitch [expr {min($pitch, $later - $earlier)}]
    }

    set members [lsort -unique [lmap finger $fingers {dict get $finger island}]]
    set first [tcl::mathfunc::min {*}[lmap island $members {lindex [dict get $islands $island] $start}]]
    set last [tcl::mathfunc::max {*}[lmap island $members {lindex [dict get $islands $island] $end}]]
    set grown 1
    while {$grown} {
        set grown 0
        dict for {island bounds} $islands {
            if {$island in $members} {
                continue
            }
            if {[lindex $bounds $cross_end] <= $low || [lindex $bounds $cross_start] >= $high} {
                continue
            }
            set gap [expr {max([lindex $bounds $start] - $last, $first - [lindex $bounds $end], 0)}]
            if {$gap <= $pitch} {
                lappend members $island
                set first [expr {min($first, [lindex $bounds $start])}]
                set last [expr {max($last, [lindex $bounds $end])}]
                set grown 1
            }
        }
    }
    set row [lmap gate $gates {
        if {[dict get $gate island] ni $members} continue
        set gate
    }]
    lsort -command [list [namespace current]::by_position $along] $row
}

# one pair
proc vietile::check::centroid::check_pair {cell gates islands canonical net_a net_b model um_per_unit} {
    variable tolerance
    set title "centroid $cell $net_a/$net_b"
    set a_net [net_of $canonical $net_a]
    set b_net [net_of $canonical $net_b]
    if {$a_net eq $b_net} {
        return [list "$title: fail, $net_a and $net_b are one net" 1]
    }
    set fingers_a {}
    set fingers_b {}
    foreach gate $gates {
        if {![dict exists $gate net]} {
            continue
        }
        set net [net_of $canonical [dict get $gate net]]
        if {$net eq $a_net} {
            lappend fingers_a $gate
        } elseif {$net eq $b_net} {
            lappend fingers_b $gate
        }
    }

    set problems {}
    foreach net [list $net_a $net_b] fingers [list $fingers_a $fingers_b] {
        if {![llength $fingers]} {
            set inner [lsort -unique [lmap gate $gates {
                if {![dict exists $gate net]} continue
                set name [net_of $canonical [dict get $gate net]]
                if {![string match *.$net $name]} continue
                set name
            }]]
            if {[llength $inner]} {
                lappend problems "no transistor has its gate on $net, which is labelled only inside subcells as [join $inner { and }]"
            } else {
                lappend problems "no transistor has its gate on $net"
            }
        }
        foreach finger $fingers {
            if {$model ne "" && [dict get $finger model] ne $model} {
                lappend problems "a finger on $net is [dict get $finger model], not $model"
            }
        }
    }
    if {[llength $problems]} {
        return [list "$title: fail, [join $problems {, }]" 1]
    }

    # centroids
    set shape_a [shape_of [concat {*}[lmap finger $fingers_a {dict get $finger rectangles}]]]
    set shape_b [shape_of [concat {*}[lmap finger $fingers_b {dict get $finger rectangles}]]]
    set dx [expr {([dict get $shape_a x] - [dict get $shape_b x]) * $um_per_unit}]
    set dy [expr {([dict get $shape_a y] - [dict get $shape_b y]) * $um_per_unit}]
    if {abs($dx) > $tolerance + 1e-9} {
        lappend problems "centroids differ by [format %+.4f $dx] um in x"
    }
    if {abs($dy) > $tolerance + 1e-9} {
        lappend problems "centroids differ by [format %+.4f $dy] um in y"
    }

    # row and its ends
    set fingers [concat $fingers_a $fingers_b]
    set xs [lmap finger $fingers {dict get $finger x}]
    set ys [lmap finger $fingers {dict get $finger y}]
    if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] >= [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]} {
        lassign {x 1 3 left right} along cross_start cross_end first_end last_end
    } else {
        lassign {y 0 2 bottom top} along cross_start cross_end first_end last_end
    }
    set low [tcl::mathfunc::max {*}[lmap finger $fingers {lindex [dict get $finger bounds] $cross_start}]]
    set high [tcl::mathfunc::min {*}[lmap finger $fingers {lindex [dict get $finger bounds] $cross_end}]]
    set dummies {}
    if {$low >= $high} {
        lappend problems "the fingers of $net_a and $net_b do not lie in one row"
        set dummies {none none}
    } else {
        set row [row_of $gates $islands $fingers $along $low $high]
        foreach end [list $first_end $last_end] gate [list [lindex $row 0] [lindex $row end]] {
            if {![dict exists $gate net]} {
                lappend problems "the $end end of the row is a gate region without a transistor record"
                lappend dummies none
                continue
            }
            set net [net_of $canonical [dict get $gate net]]
            lappend dummies $net
            if {$net in [list $a_net $b_net]} {
                lappend problems "the $end end of the row is a finger on $net, not a dummy"
            } elseif {$model ne "" && [dict get $gate model] ne $model} {
                lappend problems "the $end end of the row is [dict get $gate model] on $net, not a dummy of $model"
            }
        }
    }

    set line [format "%s: %s %d fingers %.4f um2 at (%.4f, %.4f), %s %d fingers %.4f um2 at (%.4f, %.4f), offset (%+.4f, %+.4f) um, tolerance %.4f, dummies %s and %s" \
        $title \
        $net_a [llength $fingers_a] [expr {[dict get $shape_a area] * $um_per_unit ** 2}] \
        [expr {[dict get $shape_a x] * $um_per_unit}] [expr {[dict get $shape_a y] * $um_per_unit}] \
        $net_b [llength $fingers_b] [expr {[dict get $shape_b area] * $um_per_unit ** 2}] \
        [expr {[dict get $shape_b x] * $um_per_unit}] [expr {[dict get $shape_b y] * $um_per_unit}] \
        $dx $dy $tolerance {*}$dummies]
    if {[llength $problems]} {
        return [list "$line: fail, [join $problems {, }]" 1]
    }
    list "$line: pass" 0
}

# pairs of a cell in the parameter file
proc vietile::check::centroid::pairs {parameters cell} {
    set description [vietile::parameters::cell $parameters $cell]
    set found {}
    foreach key [vietile::parameters::entries $description pair] {
        set value [dict get $description $key]
        foreach letter {A B} {
            if {![dict exists $value $letter net]} {
                error "cell $cell: $key has no net for $letter"
            }
        }
        set model ""
        if {[dict exists $value device]} {
            set model sky130_fd_pr__[dict get $value device]
        }
        lappend found [list [dict get $value A net] [dict get $value B net] $model]
    }
    if {![llength $found]} {
        error "cell $cell has no pair in the parameter file"
    }
    return $found
}

proc vietile::check::centroid::flatten_and_extract {gds cell work} {
    set flat [flatten_cell $gds $cell $work centroid]

    # Shorted dummies have one node on both sides, which magic reports as a
    # missing terminal. Every other extraction message fails the check.
    magic::feedback clear
    magic::extract all
    set shorted 0
    set messages {}
    if {[magic::feedback count]} {
        magic::feedback save [file join $work feedback.tcl]
        set channel [open [file join $work feedback.tcl]]
        foreach {- text} [regexp -all -inline {feedback add "((?:[^"\\]|\\.)*)"} [read $channel]] {
            set text [string map {"\n" " "} [subst -nocommands -novariables $text]]
            if {[string match "device missing 1 terminal;*" $text]} {
                incr shorted
            } else {
                lappend messages $text
            }
        }
        close $channel
    }
    if {[llength $messages]} {
        error "extraction of $cell reported [llength $messages] problems: [join [lrange $messages 0 4] {; }]"
    }

    # layer classes
    lassign [grid_scale] internal_per_lambda internal_per_um
    set layers [read_mag [file join $work $flat.mag] $internal_per_lambda]
    set fets [magic::tech layers allfets]
    set diffusions [lmap name [magic::tech layers alldiff] {
        if {$name in $fets || $name eq "fomfill"} continue
        set name
    }]
    set gate_types [layers_of $layers $fets]
    set diffusion_types [layers_of $layers $diffusions]
    if {![llength $gate_types]} {
        error "$cell holds no transistor gate"
    }
    dict create layers $layers gate_types $gate_types diffusion_types $diffusion_types \
        records [read_ext [file join $work $flat.ext]] um_per_unit [expr {1.0 / $internal_per_um}] \
        shorted $shorted
}

proc vietile::check::centroid::check {gds cell pairs work} {
    set failed 0
    set layout [flatten_and_extract $gds $cell $work]
    set found [geometry [dict get $layout layers] [dict get $layout gate_types] [dict get $layout diffusion_types]]
    lassign [attach [dict get $found gates] [dict get $layout records devices]] gates problems
    if {[dict get $layout shorted]} {
        puts "centroid $cell: [dict get $layout shorted] transistors have one node on both sides"
    }
    foreach problem $problems {
        puts "centroid $cell: $problem"
        set failed 1
    }
    set canonical [canonical_nets [dict get $layout records equivalent]]
    foreach pair $pairs {
        lassign $pair net_a net_b model
        lassign [check_pair $cell $gates [dict get $found islands] $canonical \
            $net_a $net_b $model [dict get $layout um_per_unit]] line bad
        puts $line
        if {$bad} {
            set failed 1
        }
    }
    return $failed
}

proc vietile::check::centroid::main {gds cell parameter_file work} {
    verdict centroid $gds $cell $parameter_file $work pairs check
}
