namespace eval vietile::leaf {
    # net names of the two halves
    variable halves {
        left  {side side_p out out_p other out_n q Q qb QB stack stack_q}
        right {side side_n out out_n other out_p q QB qb Q stack stack_qb}
    }
    variable partners {side_p side_n out_p out_n Q QB stack_q stack_qb CLK CLK VSS VSS VDD VDD tail tail}

    # The latch outputs twist with an empty level between them. Side by side
    # their tracks coupled 4 fF, which slowed the regeneration at ss and -40 C
    # by about 1 ns.
    variable apart {out_p out_n}

    # Tracks take their levels in this order. The clock lies on the gate pads,
    # where no strap crosses it. The nets that cross the axis twist there with
    # their partners, and of each twisted pair the net named first runs
    # straight while the other crosses on an m3 bridge. The two gate bands
    # name the nets of a pair in opposite orders, so that each net crosses on
    # one bridge.
    variable bands {
        input {source {tail side_p side_n out_p out_n Q QB} gate {CLK Q out_p out_n QB}}
        far {source {side_p side_n out_p out_n Q QB} gate {CLK QB out_n out_p Q}}
    }
}

# Clocked StrongARM comparator with an RS latch, drawn into CELL from its
# parameter description in mirror symmetry about x = 0. From the bottom: the
# input pair under its input tracks, the input row of the tail, latch and RS
# latch devices of the pair's type, the tap of the rail that the tail
# switches, the far row of the other type and its tap, with the guard rings
# of the description around them. An nfet pair takes a NAND RS latch and a
# pfet pair the complement with a NOR RS latch. Returns the bounds.
proc vietile::leaf::comparator {cell description} {
    variable partners
    variable apart
    variable bands
    variable ::vietile::draw::rule
    set clearance 60
    set rail [expr {$rule(rail) / 2}]
    set roles [vietile::schematic::comparator_roles $description]
    foreach key {input_rail far_rail clock latch_input latch_far gate_input gate_far} {
        set $key [dict get $roles $key]
    }
    set kinds [dict create VSS substrate VDD well]

    # input pair, turned over so that the inputs face the bottom edge
    set pair [vietile::tiler::pair_plan [dict get $description pair] tail]
    if {[dict get $pair drains] ne {A side_p B side_n}} {
        error "comparator: the pair drains are side_p and side_n, not [dict get $pair drains]"
    }
    set pair_shapes [vietile::draw::move [dict get $pair shapes] 0 0 1]
    set pair_labels [vietile::draw::move [dict get $pair labels] 0 0 1]
    set pair_tracks [dict map {net segments} [dict get $pair tracks] {
        lmap segment $segments {
            lreplace $segment 0 0 [expr {-[lindex $segment 0]}]
        }
    }]
    lassign [vietile::draw::extent $pair_shapes] left bottom right top

    # rows of strips
    set rows [dict create]
    dict set rows input [core_row $description [list \
        [list tail [list d tail g CLK s $input_rail]] \
    ] [list \
        [list [list $latch_input {d out g other s side}]] \
        [list [list $gate_input [list d stack g out s $input_rail]] [list $gate_input {d q g qb s stack}]] \
    ]]
    dict set rows far [core_row $description {} [list \
        [list [list reset [list d side g CLK s $far_rail]] [list reset [list d out g CLK s $far_rail]] \
            [list $latch_far [list d out g other s $far_rail]]] \
        [list [list $gate_far [list d q g out s $far_rail]] [list $gate_far [list d q g qb s $far_rail]]] \
    ]]

    # Columns lie near the left terminals of each net and the supply outside.
    # The m3 bridges of the crossovers on the axis couple to the nearest
    # column on each side. The side_p and side_n columns pass both gate bands
    # and take these places, so that the bridges of both bands see the same
    # m3 at the same distance. The tail takes the next pair of places.
    set wanted [dict create tail 0]
    set outside $left
    dict for {name row} $rows {
        foreach terminal [concat [dict get $row nodes] [dict get $row gates]] {
            lassign $terminal net x
            if {$x < 0 && $net in {side_p out_p Q CLK}} {
                dict lappend wanted $net $x
            }
        }
        set outside [expr {min($outside, [lindex [vietile::draw::extent [dict get $row shapes]] 0])}]
    }
    dict set wanted $input_rail [expr {$outside + $rule(column)}]
    set columns [place_columns $wanted $partners side_p]
    lassign [reach_pair $pair_tracks $columns] pair_tracks reaching
    lappend pair_shapes {*}$reaching

    # tracks beside each row
    dict for {name row} $rows {
        set shapes [dict get $row shapes]
        foreach kind {source gate} key {nodes gates} direction {-1 1} {
            set order [dict get $bands $name $kind]
            set reach [dict filter $columns script {net xs} {expr {$net in $order}}]
            set step [expr {$direction * $rule(track_pitch) * [dict get $row sign]}]
            set band [vietile::draw::band [dict get $row $key] [dict get $row ${kind}_origin] \
                $step -reach $reach -skip {VSS VDD} -order $order -partners $partners -apart $apart]
            lappend shapes {*}[dict get $band shapes]
            dict set rows $name ${kind}_tracks [dict get $band tracks]
        }
        dict set rows $name shapes $shapes
        dict set rows $name extent [vietile::draw::extent $shapes]
    }

    # Rows are stacked above the pair. Where the tap between the rows is a
    # well tap, its n-well ends short of the far row by the spacing of nfet
    # diffusion to the well.
    set input_y [expr {$top + $clearance - [lindex [dict get $rows input extent] 1]}]
    set input_tap_y [expr {$input_y + [lindex [dict get $rows input extent] 3] + $clearance + $rail}]
    set far_y [expr {$input_tap_y + $rail + $clearance - [lindex [dict get $rows far extent] 1]}]
    if {$input_rail eq "VDD"} {
        set diffusion [lindex [vietile::draw::extent [dict get $rows far shapes] {ndiff}] 1]
        set well_edge [expr {$input_tap_y + $rule(tap) / 2 + $rule(well_over_tap)}]
        set far_y [expr {max($far_y, $well_edge + $rule(well_to_ndiff) - $diffusion)}]
    }
    set far_tap_y [expr {$far_y + [lindex [dict get $rows far extent] 3] + $clearance + $rail}]
    set placed [dict create input $input_y far $far_y]

    set shapes $pair_shapes
    set tracks [track_list $pair_tracks 0]
    dict for {name row} $rows {
        set y [dict get $placed $name]
        lappend shapes {*}[vietile::draw::move [dict get $row shapes] 0 $y]
        lassign [dict get $row extent] x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
        foreach kind {source gate} {
            lappend tracks {*}[track_list [dict get $row ${kind}_tracks] $y]
        }
        dict set rows $name nodes [vietile::draw::move_terminals [dict get $row nodes] 0 $y]
    }

    # taps, rails and columns
    set left [expr {$left - $clearance}]
    set right [expr {$right + $clearance}]
    set rails [dict create $input_rail $input_tap_y $far_rail $far_tap_y]
    dict for {net y} $rails {
        lappend shapes {*}[vietile::draw::tap [dict get $kinds $net] $left $right $y]
    }
    lappend shapes {*}[vietile::draw::reach [dict get $rows input nodes] $input_rail [expr {$input_tap_y + $rail}]]
    lappend shapes {*}[vietile::draw::reach [dict get $rows far nodes] $far_rail [expr {$far_tap_y + $rail}]]
    set half [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    foreach x [dict get $columns $input_rail] {
        lappend shapes {*}[vietile::draw::drop $x $input_tap_y]
        lappend tracks [list $input_rail $input_tap_y [expr {$x - $half}] [expr {$x + $half}]]
    }
    lappend shapes {*}[vietile::draw::columns $tracks $columns $partners]

    # one n-well over the pfets and the well tap
    set pfets {}
    if {$input_rail eq "VDD"} {
        lappend pfets {*}$pair_shapes
    }
    dict for {name y} $placed {
        lappend pfets {*}[vietile::draw::move [dict get $rows $name shapes] 0 $y]
    }
    lassign [vietile::draw::extent $pfets {pdiff pfet pdc}] - low - high
    set margin $rule(well_over_diffusion)
    set well_y [dict get $rails VDD]
    lappend shapes [vietile::draw::box nwell [expr {$left - $margin}] [expr {$low - $margin}] \
        [expr {$right + $margin}] [expr {max($high + $margin, $well_y + $rule(tap) / 2 + $rule(well_over_tap))}]]

    # Guard rings go around everything drawn so far, the first one innermost.
    # Each joins the rail of its own net in m1, which an inner ring would cut.
    set inside ""
    if {![llength [vietile::parameters::entries $description ring]]} {
        error "comparator: description has no guard ring"
    }
    foreach key [vietile::parameters::entries $description ring] {
        set ring [vietile::tiler::guard_ring [dict get $description $key] [vietile::draw::extent $shapes]]
        set net [dict get {substrate VSS well VDD} [dict get $description $key kind]]
        set y [dict get $rails $net]
        if {$inside ne ""} {
            error "comparator: $key can't reach the $net rail across $inside"
        }
        lassign [dict get $ring outer] x0 - x1 -
        lappend shapes {*}[dict get $ring shapes] \
            [vietile::draw::box m1 $x0 [expr {$y - $rail}] $left [expr {$y + $rail}]] \
            [vietile::draw::box m1 $right [expr {$y - $rail}] $x1 [expr {$y + $rail}]]
        set inside $key
    }

    vietile::draw::open $cell
    vietile::draw::paint $shapes

    # inner nets and ports
    set places [dict create]
    set half [expr {$rule(column) / 2}]
    foreach net {out_p out_n Q QB CLK} {
        set x [lindex [dict get $columns $net] 0]
        set y [lindex [vietile::draw::column_stops $tracks $net $x] 0]
        dict set places $net [list m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    set half [expr {$rule(track) / 2}]
    foreach net {INP INN} {
        lassign [lindex [dict get $pair_tracks $net] 0] y low
        dict set places $net [list m2 $low [expr {$y - $half}] [expr {$low + $rule(track)}] [expr {$y + $half}]]
    }
    dict for {net y} $rails {
        dict set places $net [list m1 $left [expr {$y - $rail}] [expr {$left + $rule(rail)}] [expr {$y + $rail}]]
    }
    set inner [lmap entry $pair_labels {
        if {[lindex $entry 0] ni {tail side_p side_n}} continue
        set entry
    }]
    foreach net {out_p out_n} {
        lappend inner [list $net {*}[dict get $places $net]]
    }
    vietile::draw::label $inner
    set index 0
    foreach {net class use} {
        INP input signal  INN input signal  CLK input clock  Q output signal
        QB output signal  VDD inout power  VSS inout ground
    } {
        set text [expr {$net eq "CLK" ? $clock : $net}]
        vietile::draw::port [incr index] $text {*}[dict get $places $net] $class $use
    }

    dict create bounds [vietile::draw::extent $shapes] columns $columns
}

# Plan one row of the core from device templates {key {terminal net ..}}, with
# its gate contacts below. The MIDDLE strip is centred on the axis. Each group
# of GROUPS is drawn on the left, from the axis outwards, and mirrored onto
# the right with the partner nets.
proc vietile::leaf::core_row {description middle groups} {
    variable halves
    variable ::vietile::draw::rule
    set strips {}
    if {[llength $middle]} {
        foreach strip [vietile::draw::chain [devices $description $middle {}]] {
            lappend strips [list middle [model $description $middle] $strip]
        }
    }
    foreach half {left right} {
        foreach group $groups {
            set devices [devices $description $group [dict get $halves $half]]
            foreach strip [vietile::draw::chain $devices] {
                if {$half eq "right"} {
                    set strip [vietile::draw::mirror $strip]
                }
                lappend strips [list $half [model $description $group] $strip]
            }
        }
    }

    # one pad row for the whole row
    set top 0
    foreach entry $strips {
        lassign $entry half model strip
        set plan [vietile::draw::strip $model {*}$strip -side bottom -well 0]
        set top [expr {max($top, -[dict get $plan top])}]
    }

    set gap $rule(diffusion_space)
    set row [dict create shapes {} nodes {} gates {}]
    set edges [dict create left [expr {-$gap / 2}] right [expr {$gap - $gap / 2}]]
    foreach entry $strips {
        lassign $entry half model strip
        set plan [vietile::draw::strip $model {*}$strip -side bottom -well 0 -top $top]
        set width [dict get $plan width]
        switch -- $half {
            middle {
                set x [expr {-($width / 2)}]
                dict set edges left [expr {$x - $gap}]
                dict set edges right [expr {$x + $width + $gap}]

                # A middle strip with different nets at its two ends gets a
                # tap beside each end, so that the strips of both halves face
                # the same net across the gap.
                set nodes [dict get $plan nodes]
                if {[lindex $nodes 0 0] ne [lindex $nodes end 0]} {
                    lassign [vietile::draw::extent [dict get $plan shapes] {ndiff pdiff}] - bottom - top
                    lassign [shield_kind $model] kind net
                    foreach side {left right} sign {-1 1} {
                        set edge [dict get $edges $side]
                        set centre [expr {$edge + $sign * $rule(tap) / 2}]
                        set tap [vietile::draw::tap_strap $kind $centre $bottom $top]
                        dict lappend row shapes {*}$tap
                        dict lappend row nodes [list $net $centre {*}[lrange [lindex $tap end] 1 4]]
                        dict set edges $side [expr {$edge + $sign * ($rule(tap) + $gap)}]
                    }
                }
            }
            left {
                set x [expr {[dict get $edges left] - $width}]
                dict set edges left [expr {$x - $gap}]
            }
            right {
                set x [dict get $edges right]
                dict set edges right [expr {$x + $width + $gap}]
            }
        }
        set plan [vietile::draw::shift $plan $x 0]
        foreach key {shapes nodes gates} {
            dict lappend row $key {*}[dict get $plan $key]
        }
        foreach key {source_origin gate_origin sign} {
            dict set row $key [dict get $plan $key]
        }
    }
    return $row
}

# tap kind and net of the body of MODEL
proc vietile::leaf::shield_kind {model} {
    if {[dict get $::vietile::draw::devices $model well] eq ""} {
        return {substrate VSS}
    }
    return {well VDD}
}

# devices {d g s w l fingers model} from templates, nets renamed by NAMES
proc vietile::leaf::devices {description templates names} {
    lmap entry $templates {
        lassign $entry key template
        if {![dict exists $description $key]} {
            error "comparator: description has no $key"
        }
        set size [dict get $description $key]
        set device [dict create w [dict get $size w] l [dict get $size l] \
            fingers [dict get $size fingers] model [dict get $size device]]
        foreach {terminal net} $template {
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            dict set device $terminal $net
        }
        set device
    }
}

proc vietile::leaf::model {description templates} {
    set models [lsort -unique [lmap entry $templates {
        dict get $description [lindex $entry 0] device
    }]]
    if {[llength $models] != 1} {
        error "comparator: devices $models can't share a strip"
    }
    lindex $models 0
}

# Spread the left columns at least a column pitch apart and mirror each onto
# its partner on the right. The nets of INNER take the places nearest the
# axis, the others follow from the right.
proc vietile::leaf::place_columns {wanted partners inner} {
    variable ::vietile::draw::rule
    set entries {}
    dict for {net xs} $wanted {
        lappend entries [list $net [expr {round([::tcl::mathop::+ {*}$xs] / double([llength $xs]))}]]
    }
    set entries [lsort -index 1 -integer -decreasing $entries]
    set first [lmap net $inner {
        lsearch -inline -index 0 $entries $net
    }]
    set entries [concat $first [lmap entry $entries {
        if {[lindex $entry 0] in $inner} continue
        set entry
    }]]
    set columns [dict create]
    set limit [expr {-[vietile::draw::crossover_clearance] - $rule(column) / 2}]
    foreach entry $entries {
        lassign $entry net x
        set x [expr {min($x, $limit)}]
        set limit [expr {$x - $rule(column_pitch)}]
        dict lappend columns $net $x
        dict lappend columns [dict get $partners $net] [expr {-$x}]
    }
    return $columns
}

# Lengthen the end segments of the pair tracks that a column of their net
# would miss, where no other track of the pair shares the level, and return
# the tracks with their shapes.
proc vietile::leaf::reach_pair {tracks columns} {
    variable ::vietile::draw::rule
    set margin [expr {$rule(via2) / 2 + $rule(via2_margin)}]
    set reached [dict create]
    dict for {net segments} $tracks {
        if {![dict exists $columns $net]} {
            dict set reached $net $segments
            continue
        }
        set xs [dict get $columns $net]
        set left [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 1}]]
        set right [tcl::mathfunc::max {*}[lmap segment $segments {lindex $segment 2}]]
        set segments [lmap segment $segments {
            lassign $segment y low high
            foreach x $xs {
                if {[lindex $segment 1] == $left} {
                    set low [expr {min($low, $x - $margin)}]
                }
                if {[lindex $segment 2] == $right} {
                    set high [expr {max($high, $x + $margin)}]
                }
            }
            list $y $low $high
        }]
        dict set reached $net $segments
    }

    set shapes {}
    dict for {net segments} $reached {
        foreach segment $segments before [dict get $tracks $net] {
            if {$segment eq $before} {
                continue
            }
            lassign $segment y from to
            dict for {other others} $tracks {
                foreach beside $others {
                    lassign $beside level start end
                    if {$other ne $net && $level == $y
                            && $from < $end + $rule(metal_space) && $to + $rule(metal_space) > $start} {
                        error "comparator: the $net track of the pair can't reach its column"
                    }
                }
            }
            lappend shapes [vietile::draw::box m2 $from [expr {$y - $rule(track) / 2}] \
                $to [expr {$y + $rule(track) / 2}]]
        }
    }
    list $reached $shapes
}

# TRACKS {net {{y low high} ..}} moved up by DY, as a list {net y low high}
proc vietile::leaf::track_list {tracks dy} {
    set list {}
    dict for {net segments} $tracks {
        foreach segment $segments {
            lassign $segment y low high
            lappend list [list $net [expr {$y + $dy}] $low $high]
        }
    }
    return $list
}
