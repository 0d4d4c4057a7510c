namespace eval vietile::schematic {}

proc vietile::schematic::size {description key} {
    if {![dict exists $description $key]} {
        error "delay line: description has no $key"
    }
    dict get $description $key
}

# rows {n DEVICES p DEVICES} of a static inverter
proc vietile::schematic::inverter {name in out sizes} {
    dict create \
        n [list [vietile::leaf::finger ${name}_n $out $in VSS [dict get $sizes n]]] \
        p [list [vietile::leaf::finger ${name}_p $out $in VDD [dict get $sizes p]]]
}

# two-input NOR
proc vietile::schematic::nor2 {name a b out sizes} {
    dict create \
        n [list [vietile::leaf::finger ${name}_a_n $out $a VSS [dict get $sizes n]] \
            [vietile::leaf::finger ${name}_b_n $out $b VSS [dict get $sizes n]]] \
        p [list [vietile::leaf::finger ${name}_a_p ${name}_stack $a VDD [dict get $sizes p]] \
            [vietile::leaf::finger ${name}_b_p $out $b ${name}_stack [dict get $sizes p]]]
}

# transmission gate between A and B, on while ON is high
proc vietile::schematic::transmission_gate {name a b on off sizes} {
    dict create \
        n [list [vietile::leaf::finger ${name}_n $a $on $b [dict get $sizes n]]] \
        p [list [vietile::leaf::finger ${name}_p $a $off $b [dict get $sizes p]]]
}

# OUT follows LOW while SELECT is low and HIGH while it is high
proc vietile::schematic::select {name low high out select select_b sizes} {
    join_rows [transmission_gate ${name}_low $low $out $select_b $select $sizes] \
        [transmission_gate ${name}_high $out $high $select $select_b $sizes]
}

proc vietile::schematic::join_rows {args} {
    set joined [dict create n {} p {}]
    foreach rows $args {
        foreach type {n p} {
            if {[dict exists $rows $type]} {
                dict lappend joined $type {*}[dict get $rows $type]
            }
        }
    }
    return $joined
}

# Parts of a current-starved delay line with a fine interpolating stage and
# its bias mirror, each as rows {n DEVICES p DEVICES} in placement order.
# The chain nets name the input and each coarse tap, and the tap list names
# the net that each tap select reads, so that a unit can be left out of the
# chain while every code is still decoded.
proc vietile::schematic::delay_line_parts {description} {
    set code [size $description code]
    set coarse_bits [dict get $code coarse]
    set fine_bits [dict get $code fine]
    set chain [size $description chain]
    set taps [size $description taps]
    set tap_count [expr {(1 << $coarse_bits) + 1}]
    if {[llength $taps] != $tap_count} {
        error "delay line: $coarse_bits coarse bits need $tap_count taps, not [llength $taps]"
    }
    foreach tap $taps {
        if {$tap ni [lrange $chain 1 end]} {
            error "delay line: tap $tap is no unit output of the chain"
        }
    }
    set unit [size $description unit]
    set logic [size $description logic]
    set gate [size $description select]
    set parts [dict create]

    # coarse chain, with the first half of a unit as the last load
    for {set k 0} {$k + 1 < [llength $chain]} {incr k} {
        dict set parts unit_$k [vietile::leaf::delay_unit unit_$k [lindex $chain $k] [lindex $chain $k+1] $unit]
    }
    dict set parts unit_load [vietile::leaf::delay_unit_load unit_load [lindex $chain end] $unit]

    # Each tap is read through two inverters, so that a select does not
    # load the chain.
    foreach tap $taps index [lsearch -all $taps *] {
        dict set parts tap_buffer_$index [join_rows \
            [inverter tap_${index}_first $tap tap_${index}_b [size $description tap_buffer]] \
            [inverter tap_${index}_second tap_${index}_b select_$index [size $description tap_driver]]]
    }

    # Even taps reach the slots through one select and odd taps through
    # the other. Segment k interpolates between taps k and k + 1, one even
    # and one odd, so the tap shared by two neighbouring segments takes the
    # same path on both sides of their boundary.
    if {$coarse_bits != 2} {
        error "delay line: the tap decoder is drawn for 2 coarse bits, not $coarse_bits"
    }
    for {set bit 0} {$bit < $coarse_bits + $fine_bits} {incr bit} {
        dict set parts code_$bit [inverter code_$bit CODE$bit code_b$bit $logic]
    }
    set low CODE$fine_bits
    set high CODE[expr {$fine_bits + 1}]
    set low_b code_b$fine_bits
    set high_b code_b[expr {$fine_bits + 1}]
    # Inverters drive the gates of the selects, since an edge that couples
    # into a weakly held gate moves the edge passing that select by
    # whether it comes before or after the other one.
    set driver [size $description select_driver]
    dict set parts decode_0 [join_rows [nor2 decode_0 $low $high decoded_0 $logic] \
        [inverter decode_0_first decoded_0 even_b0 $driver] \
        [inverter decode_0_second even_b0 even_0 $driver]]
    dict set parts decode_4 [join_rows [nor2 decode_4 $low_b $high_b decoded_4 $logic] \
        [inverter decode_4_first decoded_4 even_b4 $driver] \
        [inverter decode_4_second even_b4 even_4 $driver]]
    dict set parts decode_2 [join_rows [nor2 decode_2 decoded_0 decoded_4 decoded_2 $logic] \
        [inverter decode_2_first decoded_2 even_b2 $driver] \
        [inverter decode_2_second even_b2 even_2 $driver]]
    dict set parts decode_odd [join_rows \
        [inverter decode_odd_first $high_b odd_3 $driver] \
        [inverter decode_odd_second odd_3 odd_1 $driver]]
    foreach index {4 2 0} {
        dict set parts select_even_$index \
            [transmission_gate select_even_$index select_$index even_selected even_$index even_b$index $gate]
    }
    dict set parts select_odd_1 [transmission_gate select_odd_1 odd_selected select_1 odd_1 odd_3 $gate]
    dict set parts select_odd_3 [transmission_gate select_odd_3 odd_selected select_3 odd_3 odd_1 $gate]
    dict set parts select_odd_dummy [transmission_gate select_odd_dummy odd_selected VSS VSS VDD $gate]

    # Two inverters drive the slot switches, so that the selects see a
    # light load.
    foreach edge {even odd} {
        dict set parts edge_$edge [join_rows \
            [inverter ${edge}_first ${edge}_selected ${edge}_b [size $description edge_first]] \
            [inverter ${edge}_second ${edge}_b $edge [size $description edge_buffer]]]
    }

    # A slot takes the later edge of its segment while its fine bit is set.
    # The later edge is the odd one in even segments and the even one in odd
    # segments, so each fine bit is compared with the parity of the segment.
    # Inverters drive the enables, since a switching slot kicks its enable
    # gate through the channel, and an enable held only through a select
    # recovers so slowly that its slots lose current by code.
    set enable [size $description enable]
    for {set bit 0} {$bit < $fine_bits} {incr bit} {
        dict set parts parity_$bit [join_rows \
            [select parity_$bit CODE$bit code_b$bit parity_$bit $low $low_b $gate] \
            [inverter take_even_$bit parity_$bit take_even_$bit $enable] \
            [inverter take_odd_$bit take_even_$bit take_odd_$bit $enable]]
    }
    dict set parts parity_base [join_rows \
        [inverter take_even_base $low take_even_base $enable] \
        [inverter take_odd_base take_even_base take_odd_base $enable]]

    # Ramp slots: each pulls the ramp node down through a starving nfet
    # once its edge arrives. The slots of fine bit k number 2^k, and the base
    # slot takes the earlier edge of the segment. The switch sits on the
    # rail side and the starving device on the ramp, so that no stored
    # charge is shared onto the ramp.
    set slot [size $description slot]
    set starve [dict get $slot starve]
    set switch [dict get $slot switch]
    set slots {}
    set enables [list base take_even_base take_odd_base]
    for {set bit 0} {$bit < $fine_bits} {incr bit} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            lappend enables slot_${bit}_$k take_even_$bit take_odd_$bit
        }
    }
    set index 0
    foreach {name even_enable odd_enable} $enables {
        set fingers [list \
            [vietile::leaf::finger ${name}_starve ramp VBN ${name}_source $starve] \
            [vietile::leaf::finger ${name}_odd_enable ${name}_source $odd_enable ${name}_odd $switch] \
            [vietile::leaf::finger ${name}_odd_switch ${name}_odd odd VSS $switch] \
            [vietile::leaf::finger ${name}_even_switch ${name}_even even VSS $switch] \
            [vietile::leaf::finger ${name}_even_enable ${name}_source $even_enable ${name}_even $switch]]

        # every other slot is reversed, so that two slots share a ramp node
        if {[incr index] % 2 == 0} {
            set fingers [lreverse $fingers]
        }
        lappend slots {*}$fingers
    }

    # Gates on VSS and VDD at both ends of the slots give the slot row two
    # quiet tracks that can lie between the even and odd edges.
    set shields {}
    foreach end {left right} {
        lappend shields [list \
            [vietile::leaf::finger shield_vss_$end VSS VSS VSS $switch] \
            [vietile::leaf::finger shield_vdd_$end VSS VDD VSS $switch]]
    }
    set slots [concat [lindex $shields 0] $slots [lreverse [lindex $shields 1]]]
    dict set parts slots [dict create n $slots]

    # ramp node and its reset
    set ramp [size $description ramp]
    set load [dict get $ramp load]
    set capacitors {}
    for {set k 0} {$k < [dict get $load fingers]} {incr k} {
        lappend capacitors [vietile::leaf::finger ramp_load_$k VSS ramp VSS $load]
    }
    # IN releases the reset well before either edge reaches the slots, so
    # that both edges couple their charge into a floating ramp whichever
    # comes first.
    dict set parts ramp [dict create n $capacitors p [list \
        [vietile::leaf::finger ramp_reset ramp IN VDD [dict get $logic p]]]]
    dict set parts output_first [inverter output_first ramp ramp_b [size $description output]]
    dict set parts output_second [inverter output_second ramp_b ramp_c $logic]
    dict set parts output_third [inverter output_third ramp_c OUT $logic]

    dict for {name rows} [mirror_parts [size $description mirror] $logic] {
        dict set parts mirror_$name $rows
    }
    return $parts
}

# The bias DAC: a long nfet to VSS sets the reference current out of
# diode-connected pfet units. The coarse bits switch binary groups of the
# same units into the VBN diode, and a pedestal of units is always on. A
# feed group copies the reference into an nfet mirror that draws one
# unit's current out of a second diode of 2^fine units, so that a unit in
# the binary groups of the fine bits, on that diode's gate, carries 2^-fine
# of a unit's current. EN low turns the reference off and pulls VBN to
# VSS, so that no unit draws current.
proc vietile::schematic::mirror_parts {mirror logic} {
    foreach key {coarse fine unit reference pedestal feed source sink diode switch decouple} {
        if {![dict exists $mirror $key]} {
            error "delay line: mirror has no $key"
        }
    }
    set unit [dict get $mirror unit]
    set fine [dict get $mirror fine]
    set bits [expr {$fine + [dict get $mirror coarse]}]
    set parts [dict create enable [inverter enable EN enable_b $logic]]

    # reference, pedestal, feed and coarse weights on the reference gate
    set n {}
    set p {}
    set source [dict get $mirror source]
    set from VSS
    for {set k 0} {$k < [dict get $source fingers]} {incr k} {
        set to [expr {$k + 1 == [dict get $source fingers] ? "reference" : "reference_$k"}]
        lappend n [vietile::leaf::finger reference_source_$k $to EN $from $source]
        set from $to
    }
    lappend p [vietile::leaf::finger reference_off reference EN VDD [dict get $logic p]]
    foreach {group drain} {reference reference pedestal VBN feed feed} {
        set name [expr {$group eq "reference" ? "reference_diode" : $group}]
        for {set k 0} {$k < [dict get $mirror $group]} {incr k} {
            lappend p [vietile::leaf::finger ${name}_$k $drain reference VDD $unit]
        }
    }
    for {set bit $fine} {$bit < $bits} {incr bit} {
        for {set k 0} {$k < (1 << ($bit - $fine))} {incr k} {
            lappend p [vietile::leaf::finger weight_${bit}_$k weight_$bit reference VDD $unit]
        }
    }
    foreach end {left right} {
        lappend p [vietile::leaf::finger weight_dummy_$end VDD reference VDD $unit]
    }
    set diode [dict get $mirror diode]
    set fingers [expr {[dict exists $diode fingers] ? [dict get $diode fingers] : 1}]
    for {set k 0} {$k < $fingers} {incr k} {
        set name [expr {$fingers > 1 ? "bias_diode_$k" : "bias_diode"}]
        lappend n [vietile::leaf::finger $name VBN VBN VSS $diode]
    }
    lappend n [vietile::leaf::finger bias_off VBN enable_b VSS [dict get $logic n]]

    # Decoupling holds VBN while the units and the ramp slots switch, since
    # the gate charge of their starving devices would otherwise move the
    # bias by code.
    set size [dict get $mirror decouple]
    for {set k 0} {$k < [dict get $size fingers]} {incr k} {
        lappend n [vietile::leaf::finger decouple_$k VSS VBN VSS $size]
    }
    dict set parts units [dict create n $n p $p]

    # fine diode and fine weights
    set sink [dict get $mirror sink]
    set n {}
    for {set k 0} {$k < [dict get $mirror feed]} {incr k} {
        lappend n [vietile::leaf::finger feed_diode_$k feed feed VSS $sink]
    }
    lappend n [vietile::leaf::finger feed_sink fine feed VSS $sink]
    set p {}
    for {set k 0} {$k < (1 << $fine)} {incr k} {
        lappend p [vietile::leaf::finger fine_diode_$k fine fine VDD $unit]
    }
    for {set bit 0} {$bit < $fine} {incr bit} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            lappend p [vietile::leaf::finger weight_${bit}_$k weight_$bit fine VDD $unit]
        }
    }
    foreach end {left right} {
        lappend p [vietile::leaf::finger fine_dummy_$end VDD fine VDD $unit]
    }
    dict set parts fine [dict create n $n p $p]

    # A switch for each weight, on while its BIAS bit is set. A switch is
    # widened with the units behind it, so that its drop leaves every
    # group's units in saturation.
    set switch [dict get $mirror switch]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {$bit < $fine ? 1 : 1 << ($bit - $fine)}]
        set scale [expr {max(1, $units / [dict get $switch units])}]
        set size [dict replace $switch w [expr {[dict get $switch w] * $scale}]]
        set inverter [inverter bias_$bit BIAS$bit bias_b$bit $logic]
        dict lappend inverter p \
            [vietile::leaf::finger weight_switch_$bit VBN bias_b$bit weight_$bit $size]
        dict set parts switch_$bit $inverter
    }
    return $parts
}

# BIAS bits of a mirror
proc vietile::schematic::mirror_bits {mirror} {
    expr {[dict get $mirror coarse] + [dict get $mirror fine]}
}

proc vietile::schematic::delay_line_ports {description} {
    set code [size $description code]
    set bits [expr {[dict get $code coarse] + [dict get $code fine]}]
    set mirror [size $description mirror]
    set ports {IN OUT}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports CODE$bit
    }
    for {set bit 0} {$bit < [mirror_bits $mirror]} {incr bit} {
        lappend ports BIAS$bit
    }
    lappend ports EN VDD VSS
}

# ports, and devices {name d g s b model w l} one for each finger
proc vietile::schematic::delay_line {description} {
    list [delay_line_ports $description] [part_devices [delay_line_parts $description]]
}

# devices of PARTS {name {n DEVICES p DEVICES}}, each part's n row first
proc vietile::schematic::part_devices {parts} {
    set devices {}
    dict for {name rows} $parts {
        foreach type {n p} {
            if {[dict exists $rows $type]} {
                lappend devices {*}[dict get $rows $type]
            }
        }
    }
    return $devices
}
