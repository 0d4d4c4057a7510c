namespace eval vietile::schematic {}

# Description keys and nets of the comparator by the type of its input
# pair. The devices of the pair's type form the input row, next to the rail
# that the tail switches, and the others the far row. A pfet pair takes the
# complement of the nfet comparator, with its outputs reset low, a NOR RS
# latch and a clock that is active low.
proc vietile::schematic::comparator_roles {description} {
    if {![dict exists $description pair device]} {
        error "comparator: description has no pair device"
    }
    set device [dict get $description pair device]
    switch -glob -- $device {
        nfet_* {
            return {input_rail VSS far_rail VDD clock CLK input_type nfet far_type pfet
                latch_input latch_n latch_far latch_p gate_input nand_n gate_far nand_p}
        }
        pfet_* {
            return {input_rail VDD far_rail VSS clock CLKB input_type pfet far_type nfet
                latch_input latch_p latch_far latch_n gate_input nor_p gate_far nor_n}
        }
    }
    error "comparator: no comparator for a $device pair"
}

# ports, and devices {name d g s b model w l} one for each finger
proc vietile::schematic::comparator {description} {
    set roles [comparator_roles $description]
    foreach key {input_rail far_rail clock latch_input latch_far gate_input gate_far} {
        set $key [dict get $roles $key]
    }
    set devices {}
    set pair [dict get $description pair]
    set drains [dict create A side_p B side_n]
    foreach letter {A B} {
        if {[dict exists $pair $letter drain]} {
            dict set drains $letter [dict get $pair $letter drain]
        }
    }
    if {$drains ne {A side_p B side_n}} {
        error "comparator: the pair drains are side_p and side_n, not $drains"
    }
    set model [dict get $pair device]
    set l [dict get $pair l]
    set index 0

    # The sign-off LVS keeps the pair's shorted dummies, so they are written
    # as devices too.
    foreach letter [dict get $pair pattern] {
        incr index
        set gate [dict get $pair $letter net]
        set w [dict get $pair $letter w]
        if {$letter eq "D"} {
            lappend devices [list pair_$index tail $gate tail $input_rail $model $w $l]
            continue
        }
        lappend devices [list pair_$index [dict get $drains $letter] $gate tail $input_rail $model $w $l]
    }

    # tail, latch, reset and the RS latch
    lassign [split $gate_input _] gate input_letter
    set far_letter [lindex [split $gate_far _] 1]
    set connections [list \
        tail         tail                        [list tail CLK $input_rail $input_rail] \
        $latch_input ${latch_input}_p            [list out_p out_n side_p $input_rail] \
        $latch_input ${latch_input}_n            [list out_n out_p side_n $input_rail] \
        $latch_far   ${latch_far}_p              [list out_p out_n $far_rail $far_rail] \
        $latch_far   ${latch_far}_n              [list out_n out_p $far_rail $far_rail] \
        reset        reset_out_p                 [list out_p CLK $far_rail $far_rail] \
        reset        reset_out_n                 [list out_n CLK $far_rail $far_rail] \
        reset        reset_side_p                [list side_p CLK $far_rail $far_rail] \
        reset        reset_side_n                [list side_n CLK $far_rail $far_rail] \
        $gate_input  ${gate}_q_${input_letter}_out  [list stack_q out_p $input_rail $input_rail] \
        $gate_input  ${gate}_q_${input_letter}_in   [list Q QB stack_q $input_rail] \
        $gate_input  ${gate}_qb_${input_letter}_out [list stack_qb out_n $input_rail $input_rail] \
        $gate_input  ${gate}_qb_${input_letter}_in  [list QB Q stack_qb $input_rail] \
        $gate_far    ${gate}_q_${far_letter}_out    [list Q out_p $far_rail $far_rail] \
        $gate_far    ${gate}_q_${far_letter}_in     [list Q QB $far_rail $far_rail] \
        $gate_far    ${gate}_qb_${far_letter}_out   [list QB out_n $far_rail $far_rail] \
        $gate_far    ${gate}_qb_${far_letter}_in    [list QB Q $far_rail $far_rail]]
    foreach {key name terminals} $connections {
        if {![dict exists $description $key]} {
            error "comparator: description has no $key"
        }
        set size [dict get $description $key]
        set terminals [lmap net $terminals {expr {$net eq "CLK" ? $clock : $net}}]
        for {set finger 1} {$finger <= [dict get $size fingers]} {incr finger} {
            lappend devices [list ${name}_$finger {*}$terminals \
                [dict get $size device] [dict get $size w] [dict get $size l]]
        }
    }
    list [list INP INN $clock Q QB VDD VSS] $devices
}
