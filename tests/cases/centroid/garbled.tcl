# sizes in um

block centroid_garbled

cell good {
    pair {
        device nfet_01v8_lvt
        pattern {D A B B A D
