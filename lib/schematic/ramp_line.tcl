namespace eval vietile::schematic {}

# Parts of a ramp delay line, each as rows {n DEVICES p DEVICES}. A rising
# edge at IN releases the ramp node from VDD, and a starving nfet on VBN
# discharges it into the gates of a capacitor array until the trip inverter
# turns. Each capacitor is an nfet whose gate is the ramp. Its channel is
# inverted while its plate, source and drain together, sits at VSS, and
# holds only a depletion charge while the plate sits at VDD, so the code
# adds whole units of inversion charge and no switch lies in the ramp node.
proc vietile::schematic::ramp_line_parts {description} {
    set bits [size $description code]
    set unit [size $description unit]
    set fixed [size $description fixed]
    set logic [size $description logic]
    set parts [dict create]

    # capacitor units, weight 2^k for bit k
    set units {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            lappend units [vietile::leaf::finger unit_${bit}_$k plate_$bit ramp plate_$bit $unit]
        }
    }
    for {set k 0} {$k < $fixed} {incr k} {
        lappend units [vietile::leaf::finger unit_fixed_$k VSS ramp VSS $unit]
    }
    dict set parts units [dict create n $units]

    # A set bit pulls its plates to VSS. The driver's nfet widens with the
    # weight, because the inversion charge that the ramp draws through it
    # lifts the plates by the nfet's resistance and moves the delay of the
    # heavy bits by the square of their weight.
    for {set bit 0} {$bit < $bits} {incr bit} {
        set driver [size $description driver]
        set n [dict get $driver n]
        set widest [dict get $driver widest]
        set width [expr {max([dict get $n w], [dict get $driver per_unit] * (1 << $bit))}]
        set fingers [expr {int(ceil($width / $widest - 1e-9))}]
        dict set n w [format %.2f [expr {$width / $fingers}]]
        set pull {}
        for {set k 0} {$k < $fingers} {incr k} {
            lappend pull [vietile::leaf::finger plate_${bit}_n_$k plate_$bit CODE$bit VSS $n]
        }
        dict set parts plate_$bit [dict create n $pull \
            p [list [vietile::leaf::finger plate_${bit}_p plate_$bit CODE$bit VDD [dict get $driver p]]]]
    }

    set parts [dict merge $parts [ramp_stage $description "" IN OUT]]
    dict for {name rows} [mirror_parts [size $description mirror] $logic] {
        dict set parts mirror_$name $rows
    }
    return $parts
}

# The discharge, trip inverter and output of a ramp from IN to OUT, with
# PREFIX on every part, device and inner net. The sink's fingers lie in
# parallel.
proc vietile::schematic::ramp_stage {description prefix in out} {
    set sink [size $description sink]
    set fingers [expr {[dict exists $sink fingers] ? [dict get $sink fingers] : 1}]
    set n {}
    for {set k 0} {$k < $fingers} {incr k} {
        set name [expr {$fingers > 1 ? "${prefix}sink_$k" : "${prefix}sink"}]
        lappend n [vietile::leaf::finger $name ${prefix}ramp VBN ${prefix}sink_source $sink]
    }
    lappend n [vietile::leaf::finger ${prefix}start ${prefix}sink_source $in VSS [size $description start]]
    dict create \
        ${prefix}discharge [dict create n $n \
            p [list [vietile::leaf::finger ${prefix}reset ${prefix}ramp $in VDD [size $description reset]]]] \
        ${prefix}trip [inverter ${prefix}trip ${prefix}ramp ${prefix}trip [size $description trip]] \
        ${prefix}output_first [inverter ${prefix}output_first ${prefix}trip ${prefix}trip_b [size $description logic]] \
        ${prefix}output_second [inverter ${prefix}output_second ${prefix}trip_b $out [size $description output]]
}

proc vietile::schematic::ramp_line_ports {description} {
    set ports {IN OUT}
    for {set bit 0} {$bit < [size $description code]} {incr bit} {
        lappend ports CODE$bit
    }
    for {set bit 0} {$bit < [mirror_bits [size $description mirror]]} {incr bit} {
        lappend ports BIAS$bit
    }
    lappend ports EN VDD VSS
}

# ports, and devices {name d g s b model w l} one for each finger
proc vietile::schematic::ramp_line {description} {
    list [ramp_line_ports $description] [part_devices [ramp_line_parts $description]]
}
