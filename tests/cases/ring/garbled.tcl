# sizes in um

block ring_garbled

cell closed {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0
}
