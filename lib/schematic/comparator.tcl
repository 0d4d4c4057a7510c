namespace eval vietile::schematic {
    variable home [file dirname [file normalize [info script]]]
}

# writes CELL to PATH, returns its device count
proc vietile::schematic::write {parameters cell path} {
    set description [vietile::parameters::cell $parameters $cell]
    if {![dict exists $description leaf]} {
        error "cell $cell names no leaf"
    }
    switch -- [dict get $description leaf] {
        comparator {
            lassign [comparator $description] ports devices
        }
        default {
            error "cell $cell: no schematic for leaf [dict get $description leaf]"
        }
    }
    set lines [list "* $cell" ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name d g s b model w l
        lappend lines "X$name $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
    }
    lappend lines ".ends $cell" ""
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    count $path
}

# device instances in a schematic
proc vietile::schematic::count {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    llength [lsearch -all -regexp $lines {^[XxMm]}]
}

# ports, and devices {name d g s b model w l} one for each finger
proc vietile::schematic::comparator {description} {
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
            lappend devices [list pair_$index tail $gate tail VSS $model $w $l]
            continue
        }
        lappend devices [list pair_$index [dict get $drains $letter] $gate tail VSS $model $w $l]
    }

    # tail, latch, reset and the NAND latch
    set connections {
        tail     tail           {tail CLK VSS VSS}
        latch_n  latch_n_p      {out_p out_n side_p VSS}
        latch_n  latch_n_n      {out_n out_p side_n VSS}
        latch_p  latch_p_p      {out_p out_n VDD VDD}
        latch_p  latch_p_n      {out_n out_p VDD VDD}
        reset    reset_out_p    {out_p CLK VDD VDD}
        reset    reset_out_n    {out_n CLK VDD VDD}
        reset    reset_side_p   {side_p CLK VDD VDD}
        reset    reset_side_n   {side_n CLK VDD VDD}
        nand_n   nand_q_n_out   {stack_q out_p VSS VSS}
        nand_n   nand_q_n_in    {Q QB stack_q VSS}
        nand_n   nand_qb_n_out  {stack_qb out_n VSS VSS}
        nand_n   nand_qb_n_in   {QB Q stack_qb VSS}
        nand_p   nand_q_p_out   {Q out_p VDD VDD}
        nand_p   nand_q_p_in    {Q QB VDD VDD}
        nand_p   nand_qb_p_out  {QB out_n VDD VDD}
        nand_p   nand_qb_p_in   {QB Q VDD VDD}
    }
    foreach {key name terminals} $connections {
        if {![dict exists $description $key]} {
            error "comparator: description has no $key"
        }
        set size [dict get $description $key]
        for {set finger 1} {$finger <= [dict get $size fingers]} {incr finger} {
            lappend devices [list ${name}_$finger {*}$terminals \
                [dict get $size device] [dict get $size w] [dict get $size l]]
        }
    }
    list {INP INN CLK Q QB VDD VSS} $devices
}

# tclsh lib/schematic/comparator.tcl PARAMETERS CELL OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh [info script] PARAMETERS CELL OUTPUT"
        exit 2
    }
    if {[info commands vietile::parameters::load] eq ""} {
        source [file join $vietile::schematic::home .. parameters.tcl]
    }
    lassign $argv parameters cell output
    if {[catch {
        set count [vietile::schematic::write [vietile::parameters::load $parameters] $cell $output]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "$cell: $count devices"
}
