# outputs of the combinational kit cells, each {pin expression} over the
# input pins, from the functions in the kit's Verilog models
set kit_logic {
    sky130_fd_sc_hd__inv_1 {Y {!$A}}
    sky130_fd_sc_hd__and2_1 {X {$A & $B}}
    sky130_fd_sc_hd__or2_1 {X {$A | $B}}
    sky130_fd_sc_hd__xor2_1 {X {$A ^ $B}}
    sky130_fd_sc_hd__mux2_1 {X {$S ? $A1 : $A0}}
    sky130_fd_sc_hd__a21o_1 {X {($A1 & $A2) | $B1}}
    sky130_fd_sc_hd__a31o_1 {X {($A1 & $A2 & $A3) | $B1}}
    sky130_fd_sc_hd__and3b_1 {X {!$A_N & $B & $C}}
    sky130_fd_sc_hd__and4b_1 {X {!$A_N & $B & $C & $D}}
    sky130_fd_sc_hd__or3_1 {X {$A | $B | $C}}
    sky130_fd_sc_hd__or3b_1 {X {$A | $B | !$C_N}}
    sky130_fd_sc_hd__nor3b_1 {Y {!($A | $B) & $C_N}}
    sky130_fd_sc_hd__nor4_1 {Y {!($A | $B | $C | $D)}}
    sky130_fd_sc_hd__conb_1 {HI 1 LO 0}
}

# Outputs {pin value ..} of CELL for the input pins in the dict IN. A pin
# missing from IN raises an error.
proc gate {cell in} {
    global kit_logic
    if {![dict exists $kit_logic $cell]} {
        error "no logic for $cell"
    }
    set outputs {}
    dict for {pin expression} [dict get $kit_logic $cell] {
        lappend outputs $pin [dict with in {expr $expression}]
    }
    return $outputs
}

proc code_of {nets code bits} {
    set value 0
    for {set k 0} {$k < $bits} {incr k} {
        incr value [expr {[dict get $nets $code$k] << $k}]
    }
    return $value
}
