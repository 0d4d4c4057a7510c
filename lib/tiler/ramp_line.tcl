namespace eval vietile::tiler {}

# Draw the ramp line of DESCRIPTION into CELL in four pairs of rows, from
# the bottom: the two rows of the capacitor array on either side of one VDD
# rail, the plate drivers with the ramp and its output, and the bias mirror.
# Returns the plan of vietile::tiler::rows.
proc vietile::tiler::ramp_line {cell description} {
    set parts [vietile::schematic::ramp_line_parts $description]
    lassign [capacitor_rows [dict get $parts units n] [dict get $description end_units]] first second

    # plate drivers
    set bits [dict get $description code]
    set drivers {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set place [expr {$bit % 2 ? "end" : 0}]
        set drivers [linsert $drivers $place [dict get $parts plate_$bit]]
    }
    set ramp [list [dict get $parts discharge] [dict get $parts trip] \
        [dict get $parts output_first] [dict get $parts output_second]]

    set mirror [mirror_groups $parts]

    set pairs [list \
        [dict create n $first] \
        [dict create n $second] \
        [dict create groups [concat $drivers $ramp]] \
        [dict create groups $mirror]]

    line_rows $cell $pairs [vietile::schematic::ramp_line $description]
}
