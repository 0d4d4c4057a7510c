namespace eval vietile::schematic {}

# The replica of the TON line as four ramps in a chain, each started by the
# output of the one before: the TON ramp itself from ``start`` to ``ton``,
# the extension to ``early``, and the window in two halves to ``middle``
# and ``late``. All four draw their current from one DAC, which the lock's
# EN, ``wake``, turns on. Each ramp's capacitors are rows of fixed units,
# {count unit} in the ramp's ``capacitors`` list. Returns the parts as rows
# {n DEVICES p DEVICES}.
proc vietile::schematic::lock_replica_parts {description} {
    set ramp [size $description ramp]
    set parts [dict create]
    foreach {stage in out} {ton start ton extension ton early half early middle window middle late} {
        if {$stage eq "ton"} {
            set capacitors [list [size $ramp fixed] [size $ramp unit]]
        } else {
            set capacitors [size [size $description $stage] capacitors]
        }
        set units {}
        set index 0
        foreach {count unit} $capacitors {
            for {set k 0} {$k < $count} {incr k} {
                lappend units [vietile::leaf::finger ${stage}_unit_$index VSS ${stage}_ramp VSS $unit]
                incr index
            }
        }
        if {![llength $units]} {
            error "bias lock: the $stage ramp has no capacitor"
        }
        dict set parts ${stage}_units [dict create n $units]
        set parts [dict merge $parts [ramp_stage $ramp ${stage}_ $in $out]]
    }
    dict for {name rows} [mirror_parts [size $description mirror] [size $ramp logic]] {
        dict set parts mirror_$name [dict map {type devices} $rows {
            lmap device $devices {
                foreach index {1 2 3} {
                    if {[lindex $device $index] eq "EN"} {
                        lset device $index wake
                    }
                }
                set device
            }
        }]
    }
    return $parts
}

# A flip-flop NAME from D to Q on CLOCK that clears at an edge while RST_N
# is low, as two kit cells. The kit's flip-flop with an asynchronous reset,
# dfrtp_1, missed edges in ngspice at ff at the tolerances that the lock
# bench can afford, while dfxtp_1 behind an and gate did not.
proc vietile::schematic::cleared_flop {name clock d q} {
    list \
        [list $name sky130_fd_sc_hd__dfxtp_1 [list CLK $clock D ${name}_held Q $q]] \
        [list ${name}_clear sky130_fd_sc_hd__and2_1 [list A $d B RST_N X ${name}_held]]
}

# Kit cells of the lock's sequencer and phase detector, by part, each a
# list of rows of {name cell {pin net ..} mirror}. Every flip-flop but the
# three samples clears at an edge of CLK while RST_N is low, and the
# compare's clock gate is open then.
proc vietile::schematic::lock_logic_parts {} {
    set parts [dict create]

    # A counter of four bits numbers the CLK cycles. Its clock passes a
    # clock gate that is always open, so that it starts as late as the
    # gated clocks of the compare and the counter, and a phase bit can't
    # change before they have sampled it.
    set rows [list [list \
        [list phase_clock sky130_fd_sc_hd__dlclkp_1 {CLK CLK GATE tie_high GCLK phase_clock} 1]]]
    set carry phase0
    for {set k 0} {$k < 4} {incr k} {
        set row [cleared_flop phase_$k phase_clock phase_next$k phase$k]
        if {$k == 0} {
            lappend row [list phase_0_next sky130_fd_sc_hd__inv_1 {A phase0 Y phase_next0}]
        }
        if {$k > 1} {
            lappend row [list phase_${k}_carry sky130_fd_sc_hd__and2_1 [list A $carry B phase[expr {$k - 1}] X phase_carry$k]]
            set carry phase_carry$k
        }
        if {$k > 0} {
            lappend row [list phase_${k}_next sky130_fd_sc_hd__xor2_1 [list A phase$k B $carry X phase_next$k]]
        }
        lappend rows $row
    }
    dict set parts phase $rows

    # A compare starts on the cycle of phase 3 modulo 4 while the lock
    # acquires and of phase 15 once it holds, and its DAC wakes a cycle
    # earlier. The samples are taken at the edge that ends ``start``. The
    # search steps down when ``middle`` has come, and tracking steps down
    # when ``late`` has come and up when ``early`` has not. Once
    # the lock holds, the compare's flip-flops are clocked only from phase
    # 14 to phase 1, so that a quiet cycle moves little more than the
    # phase counter.
    dict set parts compare [list \
        [list \
            [list compare_clock sky130_fd_sc_hd__dlclkp_1 {CLK CLK GATE active GCLK lock_clock} 1] \
            [list compare_active sky130_fd_sc_hd__or3_1 {A wake B zero C load X active}] \
            [list compare_zero sky130_fd_sc_hd__nor4_1 {A phase3 B phase2 C phase1 D phase0 Y zero}]] \
        [list \
            {*}[cleared_flop compare_start lock_clock go start] \
            [list compare_go sky130_fd_sc_hd__and3b_1 {A_N phase0 B phase1 C slot X go}]] \
        [list \
            {*}[cleared_flop compare_sampled lock_clock start sampled] \
            [list compare_slot sky130_fd_sc_hd__or2_1 {A acquiring B top X slot}] \
            [list compare_top sky130_fd_sc_hd__and2_1 {A phase3 B phase2 X top}]] \
        [list \
            [list compare_early sky130_fd_sc_hd__dfxtp_1 {CLK lock_clock D early Q early_sample}] \
            [list compare_wake sky130_fd_sc_hd__a31o_1 {A1 phase3 A2 phase2 A3 phase1 B1 acquiring X wake}]] \
        [list \
            [list compare_middle sky130_fd_sc_hd__dfxtp_1 {CLK lock_clock D middle Q middle_sample}] \
            [list compare_down sky130_fd_sc_hd__mux2_1 {A0 middle_sample A1 late_sample S tracking X DOWN}]] \
        [list \
            [list compare_late sky130_fd_sc_hd__dfxtp_1 {CLK lock_clock D late Q late_sample}] \
            [list compare_count sky130_fd_sc_hd__and2_1 {A sampled B moved X count}] \
            [list compare_moved sky130_fd_sc_hd__or3b_1 {A DOWN B searching C_N early_sample X moved}]]]

    # The search ends when the code turns odd, after the step of bit 0.
    # The lock holds once a compare of the search's end finds the replica
    # inside its window, and READY rises.
    dict set parts state [list \
        [list \
            {*}[cleared_flop state_search lock_clock search_next tracking] \
            [list state_search_next sky130_fd_sc_hd__or2_1 {A tracking B BIAS0 X search_next}] \
            [list state_searching sky130_fd_sc_hd__inv_1 {A tracking Y searching}]] \
        [list \
            {*}[cleared_flop state_ready lock_clock ready_next READY] \
            [list state_ready_next sky130_fd_sc_hd__or2_1 {A READY B inside X ready_next}] \
            [list state_acquiring sky130_fd_sc_hd__inv_1 {A READY Y acquiring}]] \
        [list \
            [list state_inside sky130_fd_sc_hd__and4b_1 {A_N DOWN B sampled C tracking D early_sample X inside}] \
            [list state_tie sky130_fd_sc_hd__conb_1 {HI tie_high LO STEP7}]]]

    # During the search the step is one below the lowest set bit of the
    # code, and afterwards one code.
    set rows {}
    set row {}
    set lower BIAS0
    for {set k 0} {$k < 7} {incr k} {
        if {$k > 0} {
            lappend row [list step_lower_$k sky130_fd_sc_hd__or2_1 [list A $lower B BIAS$k X lower_$k]]
            set lower lower_$k
        }
        set step [expr {$k ? "STEP$k" : "search_step0"}]
        lappend row [list step_$k sky130_fd_sc_hd__nor3b_1 [list A tracking B $lower C_N BIAS[expr {$k + 1}] Y $step]]
        if {[llength $row] >= 4} {
            lappend rows $row
            set row {}
        }
    }
    lappend row [list step_track sky130_fd_sc_hd__or2_1 {A tracking B search_step0 X STEP0}]
    lappend rows $row
    dict set parts step $rows
    return $parts
}

# The counter's cells in bias_lock, its end taking CLK and the lock's count
proc vietile::schematic::lock_counter_parts {description} {
    set parts [counter_parts [size $description counter]]
    dict set parts end [list [lmap cell [lindex [dict get $parts end] 0] {
        lset cell 2 [string map {CK CLK COUNT count} [lindex $cell 2]]
    }]]
    return $parts
}

proc vietile::schematic::bias_lock_ports {description} {
    set ports {CLK RST_N}
    foreach prefix {INIT BIAS} {
        for {set k 0} {$k < 8} {incr k} {
            lappend ports $prefix$k
        }
    }
    lappend ports READY VDD VSS
}

# ports, transistors {name d g s b model w l} and kit cells {name cell
# {pin net ..}}
proc vietile::schematic::bias_lock {description} {
    set cells [concat \
        {*}[concat {*}[dict values [lock_counter_parts $description]]] \
        {*}[concat {*}[dict values [lock_logic_parts]]]]
    list [bias_lock_ports $description] [part_devices [lock_replica_parts $description]] $cells
}

# Writes CELL, transistors first and then the kit cells with the kit's pin
# order, and returns its transistor count with the kit's subcircuits
# expanded
proc vietile::schematic::bias_lock_write {cell description path} {
    variable kit_supplies
    lassign [bias_lock $description] ports devices cells
    set instances [lmap device $devices {
        lassign $device name d g s b model w l
        string cat "X$name $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
    }]
    set count [llength $devices]
    foreach entry $cells {
        lassign $entry name kind connections
        set subcircuit [vietile::kit::subcircuit $kind]
        set connections [dict merge $kit_supplies $connections]
        lappend instances "X$name [join [lmap pin [dict get $subcircuit pins] {
            if {![dict exists $connections $pin]} {
                error "$cell: $name leaves pin $pin of $kind open"
            }
            dict get $connections $pin
        }]] $kind"
        incr count [dict get $subcircuit devices]
    }
    save $cell $ports $instances $path
    return $count
}
