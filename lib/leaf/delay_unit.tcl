namespace eval vietile::leaf {}

# One finger {name d g s b model w l} of size SIZE, a dict with device, w and l
proc vietile::leaf::finger {name d g s size} {
    foreach key {device w l} {
        if {![dict exists $size $key]} {
            error "$name: size has no $key"
        }
    }
    set model [dict get $size device]
    set body [expr {[string match pfet_* $model] ? "VDD" : "VSS"}]
    list $name $d $g $s $body $model [dict get $size w] [dict get $size l]
}

# Current-starved delay unit from IN to OUT, as rows {n DEVICES p DEVICES}
# in placement order. The first inverter pulls its output down through a
# starving nfet whose gate is VBN, which sets the delay of a rising edge at
# IN, and the second restores the edge. A falling edge at IN passes both
# inverters unstarved.
proc vietile::leaf::delay_unit {name in out sizes} {
    foreach key {starve switch_n switch_p restore_n restore_p} {
        if {![dict exists $sizes $key]} {
            error "delay unit $name: sizes have no $key"
        }
        set $key [dict get $sizes $key]
    }
    set middle ${name}_middle
    set n [list \
        [finger ${name}_restore_n $out $middle VSS $restore_n] \
        [finger ${name}_starve ${name}_source VBN VSS $starve] \
        [finger ${name}_switch_n $middle $in ${name}_source $switch_n]]
    set p [list \
        [finger ${name}_switch_p $middle $in VDD $switch_p] \
        [finger ${name}_restore_p $out $middle VDD $restore_p]]
    dict create n $n p $p
}

# the starved inverter of a unit alone, as the load that the last unit drives
proc vietile::leaf::delay_unit_load {name in sizes} {
    set unit [delay_unit $name $in ${name}_unused $sizes]
    dict create n [lrange [dict get $unit n] 1 2] p [lrange [dict get $unit p] 0 0]
}
