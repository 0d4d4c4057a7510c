# sizes in um

block centroid_cases

cell good {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A A B B B B A A A A B B B B A A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell one_finger_off {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B A B B B A A A A B B B B A A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell a_left_of_b {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B A B D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell a_right_of_b {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D B A B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell no_left_dummy {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {A A B B B B A A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell no_right_dummy {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A A B B B B A A}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell half_width {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A A B B B B A A D}
        A {net INP w 2.0}
        B {net INN w 1.0}
        D {net VSS w 2.0}
    }
}

cell pfet_pair {
    pair {
        device pfet_01v8
        l 0.5
        pattern {D A A B B B B A A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VDD w 2.0}
    }
}

cell at_limit {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell past_limit_x {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell past_limit_y {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell split_input {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell upright {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell upright_off {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B A B D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}
