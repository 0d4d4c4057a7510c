# sizes in um

block buck

cell comparator_vout {
    leaf comparator
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A A B B B B A A A A B B B B A A D}
        A {net INP w 2.75 drain side_p}
        B {net INN w 2.75 drain side_n}
        D {net VSS w 2.75}
    }
    tail {device nfet_01v8 w 2.0 l 0.15 fingers 1}
    latch_n {device nfet_01v8_lvt w 2.0 l 0.5 fingers 2}
    latch_p {device pfet_01v8 w 2.0 l 0.15 fingers 2}
    reset {device pfet_01v8 w 0.42 l 0.15 fingers 1}
    nand_n {device nfet_01v8 w 0.84 l 0.15 fingers 1}
    nand_p {device pfet_01v8 w 0.84 l 0.15 fingers 1}
}

cell comparator_vx {
    leaf comparator
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    pair {
        device pfet_01v8
        l 1.0
        pattern {D A A B B B B A A A A B B B B A A D}
        A {net INP w 4.0 drain side_p}
        B {net INN w 4.0 drain side_n}
        D {net VDD w 4.0}
    }
    tail {device pfet_01v8 w 2.0 l 0.15 fingers 4}
    latch_p {device pfet_01v8 w 2.0 l 0.15 fingers 2}
    latch_n {device nfet_01v8_lvt w 2.0 l 0.35 fingers 1}
    reset {device nfet_01v8_lvt w 0.42 l 0.5 fingers 1}
    nor_p {device pfet_01v8 w 0.84 l 0.15 fingers 2}
    nor_n {device nfet_01v8_lvt w 0.84 l 0.15 fingers 1}
}

# bias DAC of both delay lines
set bias_mirror {
    coarse 5
    fine 3
    unit {device pfet_01v8 w 0.84 l 1.0}
    reference 2
    pedestal 4
    feed 2
    source {device nfet_01v8 w 0.42 l 4.0 fingers 4}
    sink {device nfet_01v8 w 0.84 l 2.0}
    diode {device nfet_01v8 w 0.84 l 0.3}
    switch {device pfet_01v8 w 0.42 l 0.15 units 2}
    decouple {device nfet_01v8 w 5.0 l 5.0 fingers 4}
}

cell delay_line_dead [concat {
    tiler delay_line
    code {coarse 2 fine 4}
    chain {IN tap_0 tap_1 tap_2 tap_3 tap_4}
    taps {tap_0 tap_1 tap_2 tap_3 tap_4}
    unit {
        starve {device nfet_01v8 w 3.0 l 0.25}
        switch_n {device nfet_01v8 w 1.26 l 0.15}
        switch_p {device pfet_01v8 w 0.84 l 0.15}
        restore_n {device nfet_01v8 w 0.84 l 0.15}
        restore_p {device pfet_01v8 w 1.68 l 0.15}
    }
    tap_buffer {n {device nfet_01v8 w 0.84 l 0.15} p {device pfet_01v8 w 1.68 l 0.15}}
    tap_driver {n {device nfet_01v8 w 2.52 l 0.15} p {device pfet_01v8 w 5.04 l 0.15}}
    select {n {device nfet_01v8 w 1.68 l 0.15} p {device pfet_01v8 w 1.68 l 0.15}}
    logic {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
    select_driver {n {device nfet_01v8 w 1.26 l 0.15} p {device pfet_01v8 w 2.52 l 0.15}}
    enable {n {device nfet_01v8 w 0.84 l 0.15} p {device pfet_01v8 w 1.68 l 0.15}}
    edge_first {n {device nfet_01v8 w 1.68 l 0.15} p {device pfet_01v8 w 3.36 l 0.15}}
    edge_buffer {n {device nfet_01v8 w 3.36 l 0.15} p {device pfet_01v8 w 6.72 l 0.15}}
    slot {starve {device nfet_01v8 w 0.84 l 0.25} switch {device nfet_01v8 w 0.42 l 0.15}}
    ramp {load {device nfet_01v8 w 2.0 l 2.0 fingers 3}}
    output {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
} [list mirror $bias_mirror]]

cell delay_line_off [concat {
    tiler ramp_line
    code 7
    fixed 7
    end_units 1
    unit {device nfet_01v8_lvt w 2.0 l 0.5}
    driver {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15} per_unit 0.125 widest 2.0}
    sink {device nfet_01v8 w 0.42 l 0.7}
    start {device nfet_01v8 w 0.42 l 0.15}
    reset {device pfet_01v8 w 1.68 l 0.15}
    trip {n {device nfet_01v8 w 0.42 l 0.5} p {device pfet_01v8 w 0.42 l 0.5}}
    output {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
    logic {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
} [list mirror $bias_mirror]]

# The TON line and the lock's replica of it share one ramp description and
# a DAC whose units, VBN diode and sinks are drawn large, so that the two
# cells' ramp currents match to a few percent.
set ton_mirror [dict replace $bias_mirror \
    unit {device pfet_01v8 w 1.68 l 2.0} \
    diode {device nfet_01v8 w 0.84 l 4.8 fingers 8}]

set ton_ramp {
    fixed 4
    unit {device nfet_01v8_lvt w 5.0 l 4.0}
    sink {device nfet_01v8 w 0.84 l 4.8 fingers 2}
    start {device nfet_01v8 w 0.42 l 0.15}
    reset {device pfet_01v8 w 1.68 l 0.15}
    trip {n {device nfet_01v8 w 0.42 l 0.5} p {device pfet_01v8 w 0.42 l 0.5}}
    output {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
    logic {n {device nfet_01v8 w 0.42 l 0.15} p {device pfet_01v8 w 0.84 l 0.15}}
}

cell ton_line [concat {tiler ramp_line code 0 end_units 0} $ton_ramp [list mirror $ton_mirror]]

# bias code of the lock, acquired by successive approximation
set bias_counter {
    bits 8
    steps 1
    code BIAS
}

cell counter_bias [concat {tiler counter} $bias_counter]

# The lock's replica: the TON ramp, an extension that brings the chain to
# the window's start near one CLK period, and the window in two halves
# whose middle the search aims at. The window spans
# about 3.6 % of the period, more than the largest DAC step at the settled
# codes, so that some code holds still.
cell bias_lock [list tiler bias_lock ramp $ton_ramp mirror $ton_mirror counter $bias_counter \
    extension {capacitors {9 {device nfet_01v8_lvt w 5.0 l 4.0} 1 {device nfet_01v8_lvt w 2.5 l 2.5}}} \
    half {capacitors {1 {device nfet_01v8_lvt w 2.5 l 1.2}}} \
    window {capacitors {1 {device nfet_01v8_lvt w 2.5 l 1.2}}}]
