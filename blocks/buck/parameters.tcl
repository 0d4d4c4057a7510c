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
    latch_n {device nfet_01v8 w 2.0 l 0.5 fingers 2}
    latch_p {device pfet_01v8 w 2.0 l 0.15 fingers 2}
    reset {device pfet_01v8 w 0.42 l 0.5 fingers 1}
    nand_n {device nfet_01v8 w 0.84 l 0.15 fingers 1}
    nand_p {device pfet_01v8 w 0.42 l 1.0 fingers 1}
}

cell comparator_vx {
    leaf comparator
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    pair {
        device pfet_01v8
        l 1.0
        pattern {D A A B B B B A A A A B B B B A A D}
        A {net INP w 2.75 drain side_p}
        B {net INN w 2.75 drain side_n}
        D {net VDD w 2.75}
    }
    tail {device pfet_01v8 w 2.0 l 0.15 fingers 3}
    latch_p {device pfet_01v8 w 2.0 l 0.15 fingers 4}
    latch_n {device nfet_01v8 w 2.0 l 0.15 fingers 2}
    reset {device nfet_01v8 w 0.42 l 0.5 fingers 1}
    nor_p {device pfet_01v8 w 0.84 l 0.15 fingers 1}
    nor_n {device nfet_01v8 w 0.42 l 0.15 fingers 1}
}
