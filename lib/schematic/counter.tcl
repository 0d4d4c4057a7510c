namespace eval vietile::schematic {
    variable kit_supplies {VGND VSS VNB VSS VPB VDD VPWR VDD}
}

proc vietile::schematic::counter_options {description} {
    foreach key {bits code} {
        if {![dict exists $description $key]} {
            error "counter: description has no $key"
        }
    }
    set bits [dict get $description bits]
    if {![string is integer -strict $bits] || $bits < 2} {
        error "counter: bits must be a whole number of 2 or more, not $bits"
    }
    set steps 0
    if {[dict exists $description steps]} {
        set steps [dict get $description steps]
        if {$steps ni {0 1}} {
            error "counter: steps must be 0 or 1, not $steps"
        }
    }
    set code [dict get $description code]
    if {![regexp {^[A-Z][A-Z_]*$} $code]} {
        error "counter: code must be an upper-case name, not $code"
    }
    list $bits $steps $code
}

# Kit cells that gate the clock, each {name cell {pin net ..} mirror}. The
# clock runs while RST_N is low, so that the flip-flops load the start
# code, and while COUNT is high unless every carry runs through to the top,
# which is the end of the range in the direction that DOWN sets. The clock
# gate is turned left for right, so that its output lies over the clock
# pins of the flip-flops.
proc vietile::schematic::counter_end {bits steps} {
    set cells [list \
        [list end_clock sky130_fd_sc_hd__dlclkp_1 {CLK CK GATE gate GCLK gated_clock} 1] \
        [list end_gate sky130_fd_sc_hd__a21o_1 {A1 COUNT A2 room B1 load X gate}] \
        [list end_room sky130_fd_sc_hd__inv_1 [list A carry_$bits Y room] 1] \
        [list end_load sky130_fd_sc_hd__inv_1 {A RST_N Y load}]]
    if {!$steps} {
        lappend cells [list end_tie sky130_fd_sc_hd__conb_1 {HI carry_0 LO tie_low}]
    }
    return $cells
}

# kit cells by part, each a list of rows, slice_0 from the least
# significant bit up, then end
proc vietile::schematic::counter_parts {description} {
    lassign [counter_options $description] bits steps code
    set parts [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        dict set parts slice_$k [vietile::leaf::counter_slice_cells $k $steps $code]
    }
    dict set parts end [list [counter_end $bits $steps]]
    return $parts
}

proc vietile::schematic::counter_ports {description} {
    lassign [counter_options $description] bits steps code
    set ports {CK RST_N COUNT DOWN}
    foreach prefix [concat [expr {$steps ? "STEP" : ""}] INIT $code] {
        for {set k 0} {$k < $bits} {incr k} {
            lappend ports $prefix$k
        }
    }
    lappend ports VDD VSS
}

# ports, and kit cells {name cell {pin net ..}}
proc vietile::schematic::counter {description} {
    list [counter_ports $description] [concat {*}[concat {*}[dict values [counter_parts $description]]]]
}

# Writes CELL as instances of the kit's cells, with the kit's pin order,
# and returns its transistor count, the kit's subcircuits expanded
proc vietile::schematic::counter_write {cell description path} {
    variable kit_supplies
    lassign [counter $description] ports cells
    set instances {}
    set count 0
    foreach entry $cells {
        lassign $entry name kind connections
        set subcircuit [vietile::kit::subcircuit $kind]
        set connections [dict merge $kit_supplies $connections]
        set nets [lmap pin [dict get $subcircuit pins] {
            if {![dict exists $connections $pin]} {
                error "$cell: $name leaves pin $pin of $kind open"
            }
            dict get $connections $pin
        }]
        lappend instances "X$name [join $nets] $kind"
        incr count [dict get $subcircuit devices]
    }
    save $cell $ports $instances $path
    return $count
}
