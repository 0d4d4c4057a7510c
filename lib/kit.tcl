namespace eval vietile::kit {
    variable library sky130_fd_sc_hd
    variable subcircuits
    variable macros
}

proc vietile::kit::home {} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.ref $library
}

proc vietile::kit::read_text {path} {
    if {![file readable $path]} {
        error "kit: $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# pins in order and transistor count of each subcircuit of the kit's netlist
proc vietile::kit::subcircuits {} {
    variable subcircuits
    variable library
    if {[info exists subcircuits]} {
        return $subcircuits
    }
    set path [file join [home] spice $library.spice]
    set found [dict create]
    set name ""
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set found $name [dict create pins [lrange $words 2 end] devices 0]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match {[xXmM]*} $first]} {
            dict set found $name devices [expr {[dict get $found $name devices] + 1}]
        }
    }
    if {![dict size $found]} {
        error "kit: $path holds no subcircuit"
    }
    set subcircuits $found
}

proc vietile::kit::subcircuit {cell} {
    set all [subcircuits]
    if {![dict exists $all $cell]} {
        error "kit: no subcircuit $cell"
    }
    dict get $all $cell
}

# size, pin shapes {pin {layer x0 y0 x1 y1} ..} and first-metal obstructions
# of each macro of the kit's LEF, in internal units of 5 nm
proc vietile::kit::macros {} {
    variable macros
    variable library
    if {[info exists macros]} {
        return $macros
    }
    set path [file join [home] lef $library.lef]
    set found [dict create]
    set macro ""
    set pin ""
    set layer ""
    set obstruction 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set found $macro [dict create size {0 0} pins {} obstructions {}]
            }
            SIZE {
                if {$macro ne ""} {
                    dict set found $macro size [list [units [lindex $words 1]] [units [lindex $words 3]]]
                }
            }
            PIN {
                set pin [lindex $words 1]
            }
            OBS {
                set obstruction 1
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$macro eq ""} continue
                set box [lmap value [lrange $words 1 4] {units $value}]
                if {$obstruction} {
                    if {$layer eq "met1"} {
                        dict set found $macro obstructions [concat [dict get $found $macro obstructions] [list $box]]
                    }
                } elseif {$pin ne ""} {
                    set shapes [dict get $found $macro pins]
                    dict lappend shapes $pin [list $layer {*}$box]
                    dict set found $macro pins $shapes
                }
            }
            END {
                set what [lindex $words 1]
                if {$what eq ""} {
                    set obstruction 0
                } elseif {$what eq $macro} {
                    set macro ""
                    set pin ""
                } elseif {$what eq $pin} {
                    set pin ""
                }
            }
        }
    }
    set macros $found
}

proc vietile::kit::macro {cell} {
    set all [macros]
    if {![dict exists $all $cell]} {
        error "kit: no macro $cell"
    }
    dict get $all $cell
}

proc vietile::kit::units {microns} {
    expr {round($microns * 200)}
}
