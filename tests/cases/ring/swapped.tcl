# sizes in um

block ring_swapped

cell two_rings_open {
    ring_well {kind well width 0.33 clearance 0.5 segment 4.0}
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}
