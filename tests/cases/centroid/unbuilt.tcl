# sizes in um

block centroid_unbuilt

cell good {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A A B B B B A A A A B B B B A A D}
        A {net INX w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell absent {
    pair {
        device nfet_01v8_lvt
        l 0.5
        pattern {D A B B A D}
        A {net INP w 2.0}
        B {net INN w 2.0}
        D {net VSS w 2.0}
    }
}

cell no_pair {
    tail {device nfet_01v8 w 2.0 l 0.15 fingers 4}
}
