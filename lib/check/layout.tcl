namespace eval vietile::check::layout {
    variable bucket 400
}

# gds stream structure
proc vietile::check::layout::gds_cells {path} {
    if {![file exists $path]} {
        error "layout $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "layout $path is not a readable file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set index 0
    set depth 0
    set cells {}
    set ended 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length type kind
        if {$index == 0 && $type != 0x00} {
            error "layout $path is not a GDS stream, it does not begin with a HEADER record"
        }
        if {$index == 1 && $type != 0x01} {
            error "layout $path is garbled, its HEADER is not followed by BGNLIB"
        }
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "layout $path is garbled, record $index at byte $offset has length $length"
        }
        if {$type > 0x3b || $kind > 6} {
            error "layout $path is garbled, record $index at byte $offset has an unknown type"
        }
        switch -- $type {
            5 { incr depth }
            6 {
                lappend cells [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] "\0"]
            }
            7 { incr depth -1 }
        }
        if {$depth < 0 || $depth > 1} {
            error "layout $path is garbled, its structures are not nested correctly at byte $offset"
        }
        incr offset $length
        incr index
        if {$type == 0x04} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "layout $path is garbled or truncated, it has no ENDLIB record"
    }
    if {$depth} {
        error "layout $path is garbled, a structure is not closed"
    }
    if {[string trimright [string range $data $offset end] "\0"] ne ""} {
        error "layout $path is garbled, data follows ENDLIB"
    }
    return $cells
}

# Read CELL from GDS, flatten it into a cell named after PURPOSE and save
# that in WORK, which stays the current folder. Returns the flat cell's name.
proc vietile::check::layout::flatten_cell {gds cell work purpose} {
    if {$cell ni [gds_cells $gds]} {
        error "cell $cell is not in $gds"
    }
    cd $work
    magic::gds read $gds
    if {$cell ni [magic::cellname list allcells]} {
        error "magic read no cell $cell from $gds"
    }
    magic::load $cell
    magic::select top cell
    set flat ${cell}_flat_$purpose
    magic::flatten $flat
    magic::load $flat
    magic::save $flat
    return $flat
}

# internal units per lambda and per um
proc vietile::check::layout::grid_scale {} {
    magic::units lambda
    magic::box 0 0 1 1
    magic::units internal
    set internal_per_lambda [lindex [magic::box values] 2]
    magic::units microns
    magic::box 0 0 1 1
    magic::units internal
    set internal_per_um [lindex [magic::box values] 2]
    if {!($internal_per_lambda > 0 && $internal_per_um > 0)} {
        error "magic gave no grid scale"
    }
    list $internal_per_lambda $internal_per_um
}

# flattened paint
proc vietile::check::layout::read_mag {path internal_per_lambda} {
    if {![file readable $path]} {
        error "flattened layout $path was not written"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set scale $internal_per_lambda
    set layers [dict create]
    set layer ""
    foreach line $lines {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^<< (\S+) >>} $line - found]} {
            set layer $found
        } elseif {[regexp {^magscale (\d+) (\d+)} $line - numerator denominator]} {
            set scale [expr {$internal_per_lambda * $numerator / double($denominator)}]
        } elseif {[string match "use *" $line]} {
            error "flattened layout $path still holds a subcell"
        }
    }
    if {$scale != 1} {
        dict for {layer rectangles} $layers {
            dict set layers $layer [lmap rectangle $rectangles {
                lmap value $rectangle {expr {$value * $scale}}
            }]
        }
    }
    return $layers
}

# layers of LAYERS whose magic type is one of TYPES
proc vietile::check::layout::layers_of {layers types} {
    set found {}
    foreach layer [dict keys $layers] {
        if {[catch {magic::tech layers $layer} name] || [llength $name] != 1} {
            continue
        }
        if {$name in $types} {
            lappend found $layer
        }
    }
    return $found
}

proc vietile::check::layout::bounds {rectangles} {
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    list $left $bottom $right $top
}

# connected regions
proc vietile::check::layout::root {parents index} {
    upvar 1 $parents parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Rectangles join along an edge of positive length, never at a corner alone.
proc vietile::check::layout::touching {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {($x >= 0 && $y > 0) || ($x > 0 && $y >= 0)}
}

proc vietile::check::layout::buckets {rectangle} {
    variable bucket
    lassign $rectangle x1 y1 x2 y2
    set keys {}
    for {set i [expr {int(floor($x1 / $bucket))}]} {$i <= int(floor($x2 / $bucket))} {incr i} {
        for {set j [expr {int(floor($y1 / $bucket))}]} {$j <= int(floor($y2 / $bucket))} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}

# Rectangles are hashed into buckets, so a large flattened cell is joined in
# about linear time. Only rectangles with equal keys may join.
proc vietile::check::layout::regions {rectangles keys} {
    set count [llength $rectangles]
    array set parent {}
    array set members {}
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
        foreach cell [buckets [lindex $rectangles $index]] {
            lappend members($cell) $index
        }
    }
    foreach cell [array names members] {
        set list $members($cell)
        set size [llength $list]
        for {set a 0} {$a < $size} {incr a} {
            set first [lindex $list $a]
            for {set b [expr {$a + 1}]} {$b < $size} {incr b} {
                set second [lindex $list $b]
                if {[lindex $keys $first] ne [lindex $keys $second]} {
                    continue
                }
                if {[touching [lindex $rectangles $first] [lindex $rectangles $second]]} {
                    set root_first [root parent $first]
                    set root_second [root parent $second]
                    if {$root_first != $root_second} {
                        set parent($root_first) $root_second
                    }
                }
            }
        }
    }
    set region {}
    for {set index 0} {$index < $count} {incr index} {
        lappend region [root parent $index]
    }
    return $region
}

# Runs the check NAME on CELL of GDS. LIST gives the items that the parameter
# file asks of the cell and JUDGE returns 1 when one of them fails. Any
# error fails the cell, and the verdict is always the last line. Returns the
# exit code.
proc vietile::check::layout::verdict {name gds cell parameter_file work list judge} {
    set space [uplevel 1 {namespace current}]
    if {[catch {
        set parameters [vietile::parameters::load $parameter_file]
        set items [${space}::$list $parameters $cell]
        set failed [${space}::$judge [file normalize $gds] $cell $items $work]
    } message]} {
        puts "$name $cell: $message"
        set failed 1
    }
    puts "$name $cell: [expr {$failed ? "fail" : "pass"}]"
    expr {$failed ? 1 : 0}
}
