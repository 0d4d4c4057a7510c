namespace eval vietile::leaf {}

# Kit cells of bit K of a saturating up/down counter in two rows, the
# flip-flop and then the logic, each row a list of {name cell {pin net ..}
# mirror} in placement order. The flip-flop's scan mux loads the start
# code, and bit K toggles when the carry into it is high. With step inputs,
# the carry into bit K is also raised by STEP_K, which adds 2^K. The xor of
# DOWN is turned left for right at the end of the logic row, so that its
# output faces the and gate and DOWN runs along the edge.
proc vietile::leaf::counter_slice_cells {k steps code} {
    set bit $code$k
    if {$k == 0} {
        set carry [expr {$steps ? "STEP0" : "carry_0"}]
    } else {
        set carry carry_$k
    }
    set toggle $carry
    if {$steps && $k > 0} {
        set toggle toggle_$k
    }
    set flop [list [list slice${k}_flop sky130_fd_sc_hd__sdfxtp_1 \
        [list CLK gated_clock D next_$k SCD INIT$k SCE load Q $bit]]]
    set logic [list [list slice${k}_next sky130_fd_sc_hd__xor2_1 [list A $bit B $toggle X next_$k]]]
    if {$steps && $k > 0} {
        lappend logic [list slice${k}_toggle sky130_fd_sc_hd__or2_1 [list A $carry B STEP$k X $toggle]]
    }
    lappend logic [list slice${k}_carry sky130_fd_sc_hd__and2_1 [list A $toggle B pass_$k X carry_[expr {$k + 1}]]] \
        [list slice${k}_pass sky130_fd_sc_hd__xor2_1 [list A $bit B DOWN X pass_$k] 1]
    list $flop $logic
}

# Place bit K in rows ROW and ROW + 1 from their PLANS {name cell x mirror}
# and reach its pins. Returns the nets of each row that stay inside the
# slice, those not named in SHARED.
proc vietile::leaf::counter_slice {row plans k steps code shared} {
    lmap plan $plans cells [counter_slice_cells $k $steps $code] {
        set nets [vietile::draw::reach_row $row $plan $cells $shared]
        incr row
        set nets
    }
}
