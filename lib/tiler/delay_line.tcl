namespace eval vietile::tiler {}

# Draw the delay line of DESCRIPTION into CELL in four pairs of rows, from
# the bottom: the bias mirror, the coarse chain with its tap buffers, the
# selects with their inverters and the code logic, and the ramp with its
# slots and output. Returns the plan of vietile::tiler::rows.
proc vietile::tiler::delay_line {cell description} {
    set parts [vietile::schematic::delay_line_parts $description]

    # Each tap buffer sits beside the unit that drives its tap, so that
    # the taps stay short, and every gate is one group whose n and p halves
    # start at one x.
    set taps [dict get $description taps]
    set chain {}
    for {set k 0} {[dict exists $parts unit_$k]} {incr k} {
        lappend chain [dict get $parts unit_$k]
        foreach tap $taps index [lsearch -all $taps *] {
            if {$tap eq [lindex [dict get $description chain] $k+1]} {
                lappend chain [dict get $parts tap_buffer_$index]
            }
        }
    }
    lappend chain [dict get $parts unit_load]

    set mirror [mirror_groups $parts]

    # The even and odd paths take opposite ends of the select row, with the
    # code logic between them, and in the slot row's gate band each edge
    # lies beside quiet supply tracks only. A coupling from one path into
    # the other moves an edge by whether the other edge has come first,
    # which changes at every coarse boundary.
    set selects {}
    foreach pattern {edge_even select_even_* parity_* code_* decode_* select_odd_* edge_odd} {
        lappend selects {*}[dict values [dict filter $parts key $pattern]]
    }
    set ramp [list [dict get $parts ramp] [dict get $parts slots] \
        [dict get $parts output_first] [dict get $parts output_second] [dict get $parts output_third]]
    set fine [dict get $description code fine]
    set between [list VBN]
    for {set bit [expr {$fine - 1}]} {$bit >= 0} {incr bit -1} {
        lappend between take_even_$bit take_odd_$bit
    }
    lappend between take_even_base take_odd_base
    set pairs [list \
        [dict create groups $mirror] \
        [dict create groups $chain] \
        [dict create groups $selects] \
        [dict create groups $ramp order [dict create n [dict create gate [list even VSS odd VDD {*}$between]]]]]

    line_rows $cell $pairs [vietile::schematic::delay_line $description]
}

# Draw PAIRS of a delay line into CELL with the ports of SCHEMATIC {ports
# devices}, once the rows hold as many devices as the schematic
proc vietile::tiler::line_rows {cell pairs schematic} {
    lassign $schematic nets listed
    set used [concat {*}[lmap pair $pairs {
        concat [vietile::tiler::pair_devices $pair n] [vietile::tiler::pair_devices $pair p]
    }]]
    if {[llength $used] != [llength $listed]} {
        error "$cell: the rows hold [llength $used] devices and the schematic [llength $listed]"
    }

    set ports {}
    foreach net $nets {
        switch -glob -- $net {
            OUT { lappend ports {OUT output signal} }
            VDD { lappend ports {VDD inout power} }
            VSS { lappend ports {VSS inout ground} }
            default { lappend ports [list $net input signal] }
        }
    }
    vietile::tiler::rows $cell $pairs $ports
}
