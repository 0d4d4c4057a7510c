# sizes in um

block ring_cases

cell closed {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell missing_segment {
    ring {kind substrate width 0.33 clearance 0.34 segment 0.4}
}

cell missing_first_corner {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell gap_one_step {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell gap_closed {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell corner_touch {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell corner_pinch {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell pinch_on_centre_line {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell metal_bridge {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell against_inner_edge {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell transistor_outside {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell one_step_outside {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell closed_with_stray {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell stray_tap_open {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell no_transistor {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell two_rings_closed {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    ring_well {kind well width 0.33 clearance 0.5 segment 4.0}
}

cell two_rings_open {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    ring_well {kind well width 0.33 clearance 0.5 segment 4.0}
}

cell well_missing {
    ring_well {kind well width 0.33 clearance 0.34 segment 4.0}
}

cell absent {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
}

cell unlisted {
    leaf comparator
}

cell copper {
    ring {kind copper width 0.33 clearance 0.34 segment 4.0}
}

cell twice {
    ring {kind substrate width 0.33 clearance 0.34 segment 4.0}
    ring_inner {kind substrate width 0.33 clearance 0.2 segment 4.0}
}
