set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require vietile
source [file join $root tests report.tcl]
source [file join $root tests kit_logic.tcl]

# timing in ps
set period 100000
set delays {
    sky130_fd_sc_hd__inv_1 40
    sky130_fd_sc_hd__and2_1 120
    sky130_fd_sc_hd__or2_1 120
    sky130_fd_sc_hd__xor2_1 150
    sky130_fd_sc_hd__mux2_1 150
    sky130_fd_sc_hd__a21o_1 150
    sky130_fd_sc_hd__a31o_1 150
    sky130_fd_sc_hd__and3b_1 180
    sky130_fd_sc_hd__and4b_1 180
    sky130_fd_sc_hd__or3_1 150
    sky130_fd_sc_hd__or3b_1 180
    sky130_fd_sc_hd__nor3b_1 180
    sky130_fd_sc_hd__nor4_1 180
    sky130_fd_sc_hd__conb_1 1
    sky130_fd_sc_hd__dfxtp_1 350
    sky130_fd_sc_hd__sdfxtp_1 400
    sky130_fd_sc_hd__dlclkp_1 200
}
set setup 150
set hold 50
set reset_delays {early 200 middle 300 late 400}

# A ramp started by a lock_clock edge is sampled by the next one, so the
# replica has one period less the clock-to-output delay of compare_start.
set available [expr {$period - [dict get $delays sky130_fd_sc_hd__dfxtp_1]}]

set sequential {
    sky130_fd_sc_hd__dfxtp_1 {clock CLK data D output Q}
    sky130_fd_sc_hd__sdfxtp_1 {clock CLK data {D SCD SCE} output Q}
    sky130_fd_sc_hd__dlclkp_1 {clock CLK data GATE output GCLK}
}
set supplies {VGND VSS VNB VSS VPB VDD VPWR VDD}
set replica_inputs {start wake BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7}

# The ramps end at any time within the period, so the replica's outputs are
# left out of the setup and hold checks.
set replica_outputs {early middle late}

proc bias_lock_ports {} {
    set ports {CLK RST_N}
    foreach prefix {INIT BIAS} {
        for {set k 0} {$k < 8} {incr k} {
            lappend ports $prefix$k
        }
    }
    lappend ports READY VDD VSS
}

proc outputs_of {kind} {
    global kit_logic sequential
    if {[dict exists $sequential $kind]} {
        return [dict get $sequential $kind output]
    }
    dict keys [dict get $kit_logic $kind]
}

# kit cells {name kind {pin net ..}} of a written bias_lock
proc read_schematic {path} {
    global kit_logic sequential supplies replica_inputs replica_outputs
    if {![file readable $path]} {
        error "schematic $path can't be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set ports {}
    set ended 0
    set cells {}
    set gates {}
    set drains {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$ended} {
            error "$path:$number: text after .ends"
        }
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne "bias_lock" || [llength $ports]} {
                error "$path:$number: not the one subcircuit bias_lock"
            }
            set ports [lrange $words 2 end]
            if {$ports ne [bias_lock_ports]} {
                error "$path:$number: ports $ports"
            }
        } elseif {$first eq ".ends"} {
            if {![llength $ports]} {
                error "$path:$number: .ends before .subckt"
            }
            set ended 1
        } elseif {[string match x* $first] && [llength $ports]} {
            set kind [lindex $words end]
            if {[string match sky130_fd_pr__* [lindex $words 5]]} {
                if {[llength $words] != 8} {
                    error "$path:$number: transistor line of [llength $words] words"
                }
                lappend drains [lindex $words 1] [lindex $words 3]
                lappend gates [lindex $words 2]
                continue
            }
            if {![dict exists $kit_logic $kind] && ![dict exists $sequential $kind]} {
                error "$path:$number: no logic for $kind"
            }
            set pins [dict get [vietile::kit::subcircuit $kind] pins]
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $pins]} {
                error "$path:$number: [llength $nets] nets on the [llength $pins] pins of $kind"
            }
            set connections {}
            foreach pin $pins net $nets {
                if {[dict exists $supplies $pin]} {
                    if {$net ne [dict get $supplies $pin]} {
                        error "$path:$number: $pin on $net"
                    }
                } else {
                    lappend connections $pin $net
                }
            }
            lappend cells [list [string range [lindex $words 0] 1 end] $kind $connections]
        } else {
            error "$path:$number: can't read \"[string range $line 0 40]\""
        }
    }
    if {!$ended} {
        error "$path: no .ends"
    }

    # one driver a net
    set drivers [dict create]
    foreach net {CLK RST_N INIT0 INIT1 INIT2 INIT3 INIT4 INIT5 INIT6 INIT7} {
        dict set drivers $net port
    }
    foreach net $replica_outputs {
        if {$net ni $drains} {
            error "$path: the replica drives no $net"
        }
        dict set drivers $net replica
    }
    foreach cell $cells {
        lassign $cell name kind connections
        foreach pin [outputs_of $kind] {
            set net [dict get $connections $pin]
            if {[dict exists $drivers $net]} {
                error "$path: $net driven by $name and [dict get $drivers $net]"
            }
            dict set drivers $net $name
        }
    }
    foreach cell $cells {
        lassign $cell name kind connections
        dict for {pin net} $connections {
            if {$pin ni [outputs_of $kind] && ![dict exists $drivers $net]} {
                error "$path: $net at $name $pin has no driver"
            }
        }
    }
    foreach net [concat $replica_inputs READY] {
        if {![dict exists $drivers $net] || [dict get $drivers $net] in {port replica}} {
            error "$path: no kit cell drives $net"
        }
    }
    foreach net $replica_inputs {
        if {$net ni $gates} {
            error "$path: $net reaches no transistor of the replica"
        }
    }
    return $cells
}

# simulator tables
proc load_cells {cells} {
    global kit_logic sequential delays
    global cell_kind cell_name cell_inputs cell_outputs cell_pins fanout data_fanout
    foreach name {cell_kind cell_name cell_inputs cell_outputs cell_pins fanout data_fanout} {
        array unset $name
    }
    set index 0
    foreach cell $cells {
        lassign $cell name kind connections
        set cell_name($index) $name
        set delay [dict get $delays $kind]
        if {[dict exists $sequential $kind]} {
            set cell_kind($index) $kind
            set role [dict get $sequential $kind]
            dict for {pin net} $connections {
                set cell_pins($index,$pin) $net
            }
            set inputs [list [dict get $connections [dict get $role clock]]]
            foreach pin [dict get $role data] {
                lappend inputs [dict get $connections $pin]
                lappend data_fanout([dict get $connections $pin]) $index $pin
            }
            set cell_outputs($index) [list [dict get $connections [dict get $role output]] {} $delay]
        } else {
            set cell_kind($index) combinational
            set map {}
            set inputs {}
            foreach pin [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $connections]] {
                set net [dict get $connections $pin]
                lappend map "\$$pin" "\$::value($net)"
            }
            dict for {pin net} $connections {
                if {$pin ni [dict keys [dict get $kit_logic $kind]]} {
                    lappend inputs $net
                }
            }
            set cell_outputs($index) {}
            dict for {pin expression} [dict get $kit_logic $kind] {
                if {[dict exists $connections $pin]} {
                    lappend cell_outputs($index) [dict get $connections $pin] [string map $map $expression] $delay
                }
            }
        }
        set cell_inputs($index) $inputs
        foreach net [lsort -unique $inputs] {
            lappend fanout($net) $index
        }
        incr index
    }
    return $index
}

# event queue
proc schedule {time net level {tag {}}} {
    global queue times projected
    if {![info exists queue($time)]} {
        set at [lsearch -sorted -integer -bisect $times $time]
        set times [linsert $times [expr {$at + 1}] $time]
    }
    lappend queue($time) $net $level $tag
    if {$tag eq ""} {
        set projected($net) $level
    }
}

# expressions with unknown inputs
proc resolve {script inputs} {
    global value
    set unknown [lsort -unique [lmap net $inputs {expr {$value($net) eq "x" ? $net : [continue]}}]]
    if {![llength $unknown]} {
        return [expr $script]
    }
    set results {}
    for {set choice 0} {$choice < (1 << [llength $unknown])} {incr choice} {
        foreach net $unknown bit [lrange [split [format %08b $choice] ""] end-[expr {[llength $unknown] - 1}] end] {
            set value($net) $bit
        }
        lappend results [expr $script]
    }
    foreach net $unknown {
        set value($net) x
    }
    expr {[llength [lsort -unique $results]] == 1 ? [lindex $results 0] : "x"}
}

proc violation {text} {
    global run
    dict lappend run violations $text
}

proc rose {net} {
    global value old
    expr {[info exists old($net)] && $old($net) eq "0" && $value($net) eq "1"}
}

proc evaluate {index now} {
    global cell_kind cell_inputs cell_outputs cell_pins cell_name value projected unknown latch last_edge changed_at setup replica_outputs
    set kind $cell_kind($index)
    if {$kind eq "combinational"} {
        foreach {net script delay} $cell_outputs($index) {
            set level [expr {$unknown ? [resolve $script $cell_inputs($index)] : [expr $script]}]
            if {$level ne $projected($net)} {
                schedule [expr {$now + $delay}] $net $level
            }
        }
        return
    }
    lassign $cell_outputs($index) output - delay
    set clock $value($cell_pins($index,CLK))
    set edge [rose $cell_pins($index,CLK)]
    if {$edge} {
        set last_edge($index) $now
        foreach net [lrange $cell_inputs($index) 1 end] {
            if {$net ni $replica_outputs && $now - $changed_at($net) < $setup} {
                violation "setup of $cell_name($index) at $now ps, $net changed at $changed_at($net) ps"
            }
        }
    }
    if {$kind eq "sky130_fd_sc_hd__dlclkp_1"} {
        set gate $value($cell_pins($index,GATE))
        if {$clock eq "0"} {
            set latch($index) $gate
        } elseif {$clock eq "x" && $latch($index) ne $gate} {
            set latch($index) x
        }
        set held $latch($index)
        set level [expr {$clock eq "0" || $held eq "0" ? 0 : ($clock eq "1" && $held eq "1" ? 1 : "x")}]
    } elseif {$edge} {
        set level $value($cell_pins($index,D))
        if {$kind eq "sky130_fd_sc_hd__sdfxtp_1"} {
            set select $value($cell_pins($index,SCE))
            set scan $value($cell_pins($index,SCD))
            set level [expr {$select eq "1" ? $scan : ($select eq "0" || $level eq $scan ? $level : "x")}]
        }
    } elseif {$clock eq "x"} {
        set level x
    } else {
        return
    }
    if {$level ne $projected($output)} {
        schedule [expr {$now + $delay}] $output $level
    }
}

# The replica stands for the ramps: early rises d(code) after start, middle
# a part of the window later and late a whole window later, all only while
# wake holds the DAC on. A fall of start resets the chain, and a new
# generation drops the pending rises.
proc replica {now} {
    global value old run generation reset_delays window middle_offset constant
    if {[info exists old(start)]} {
        if {[rose start]} {
            incr generation
            set code [bus BIAS]
            dict lappend run starts [list $now $value(wake) $code]
            if {$code eq "x"} {
                violation "start at $now ps with an unknown code"
            } elseif {$value(wake) eq "1"} {
                set delay [expr {round($constant / ($code + 32.0))}]
                schedule [expr {$now + $delay}] early 1 $generation
                schedule [expr {$now + $delay + $middle_offset}] middle 1 $generation
                schedule [expr {$now + $delay + $window}] late 1 $generation
            } else {
                violation "start at $now ps without wake"
            }
        } elseif {$value(start) ne "1"} {
            incr generation
            dict for {net delay} $reset_delays {
                schedule [expr {$now + $delay}] $net 0 $generation
            }
        }
    }
    if {$value(start) eq "1"} {
        if {[info exists old(wake)] && $value(wake) ne "1"} {
            incr generation
            violation "wake fell at $now ps during a ramp"
        }
        foreach k {0 1 2 3 4 5 6 7} {
            if {[info exists old(BIAS$k)]} {
                violation "BIAS$k changed at $now ps during a ramp"
            }
        }
    }
    if {[rose lock_clock]} {
        dict lappend run lock_edges $now
        if {$value(start) eq "1"} {
            dict lappend run samples [list $now $value(wake)]
        }
    }
}

proc bus {prefix} {
    global value
    set code 0
    for {set k 7} {$k >= 0} {incr k -1} {
        set bit $value($prefix$k)
        if {$bit eq "x"} {
            return x
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

proc advance {until} {
    global queue times value old projected unknown changed_at generation fanout data_fanout last_edge hold cell_name replica_inputs replica_outputs
    while {[llength $times] && [lindex $times 0] <= $until} {
        set now [lindex $times 0]
        set times [lrange $times 1 end]
        set events $queue($now)
        unset queue($now)
        array unset old
        foreach {net level tag} $events {
            if {$tag ne "" && $tag != $generation} continue
            if {$value($net) eq $level} continue
            if {![info exists old($net)]} {
                set old($net) $value($net)
            }
            if {$value($net) eq "x"} {
                incr unknown -1
            } elseif {$level eq "x"} {
                incr unknown
            }
            set value($net) $level
            set changed_at($net) $now
            if {$tag ne ""} {
                set projected($net) $level
            }
        }
        set touched {}
        set watched 0
        foreach net [array names old] {
            if {$value($net) eq $old($net)} {
                unset old($net)
                continue
            }
            if {[info exists fanout($net)]} {
                lappend touched {*}$fanout($net)
            }
            if {$net in $replica_inputs || $net eq "lock_clock"} {
                set watched 1
            }
            if {[info exists data_fanout($net)] && $old($net) ne "x" && $net ni $replica_outputs} {
                foreach {index pin} $data_fanout($net) {
                    if {[info exists last_edge($index)] && $now - $last_edge($index) < $hold} {
                        violation "hold of $cell_name($index) $pin at $now ps"
                    }
                }
            }
        }
        foreach index [lsort -integer -unique $touched] {
            evaluate $index $now
        }
        if {$watched} {
            replica $now
        }
    }
}

# One run of the lock. TARGET is the code, fractional or beyond the ends,
# at which middle rises at the sampling edge. MIDDLE places middle within
# the window as a fraction of it.
proc simulate {cells init target fraction cycles resets {stop 0} {middle 0.5}} {
    global value projected queue times unknown changed_at generation latch last_edge old
    global run window middle_offset constant period available cell_kind cell_outputs
    foreach name {value projected queue changed_at latch last_edge old} {
        array unset $name
    }
    set times {}
    set generation 0
    set window [expr {round($fraction * $period)}]
    set middle_offset [expr {round($middle * $window)}]
    set constant [expr {($target + 32.0) * ($available - $middle_offset)}]
    set run [dict create cycles {} starts {} samples {} violations {} lock_edges {}]

    set count [load_cells $cells]
    foreach index [array names cell_outputs] {
        foreach {net script delay} $cell_outputs($index) {
            set value($net) x
            set projected($net) x
            set changed_at($net) 0
        }
        if {$cell_kind($index) eq "sky130_fd_sc_hd__dlclkp_1"} {
            set latch($index) x
        }
    }
    foreach net {CLK RST_N early middle late} {
        set value($net) x
        set projected($net) x
        set changed_at($net) 0
    }
    set unknown [llength [array names value]]
    schedule 0 CLK 0
    schedule 0 early 0
    schedule 0 middle 0
    schedule 0 late 0
    for {set k 0} {$k < 8} {incr k} {
        set value(INIT$k) x
        set projected(INIT$k) x
        set changed_at(INIT$k) 0
        incr unknown
        schedule 0 INIT$k [expr {($init >> $k) & 1}]
    }
    schedule 0 RST_N 0
    foreach change $resets {
        lassign $change at level
        schedule $at RST_N $level
    }
    for {set index 0} {$index < $count} {incr index} {
        evaluate $index 0
    }

    set seen_ready 0
    set clock_edges 0
    for {set edge 1} {$edge <= $cycles} {incr edge} {
        set time [expr {$edge * $period}]
        schedule $time CLK 1
        schedule [expr {$time + $period / 2}] CLK 0
        advance [expr {$time - 1}]
        dict lappend run cycles [list $edge $value(start) $value(wake) $value(READY) [bus BIAS] $value(tracking) $unknown]
        if {$stop && $value(READY) eq "1"} {
            if {!$seen_ready} {
                set seen_ready [llength [dict get $run starts]]
            } elseif {[llength [dict get $run starts]] - $seen_ready >= $stop && $value(start) eq "0" && $value(sampled) eq "0"} {
                incr edge
                break
            }
        }
    }
    dict set run edges [expr {$edge - 1}]
    return $run
}

proc level_at {resets time} {
    set level 0
    foreach change $resets {
        lassign $change at to
        if {$at <= $time} {
            set level $to
        }
    }
    return $level
}

# early, middle and late at the sampling edge for CODE, from the replica's
# delay
proc replica_flags {code} {
    global constant window middle_offset available
    set delay [expr {round($constant / ($code + 32.0))}]
    lmap offset [list 0 $middle_offset $window] {expr {$delay + $offset <= $available}}
}

proc stepped {code tracking down} {
    if {$tracking} {
        set step 1
    } else {
        if {$code == 0 || $code & 1} {
            return $code
        }
        set lowest 0
        while {!(($code >> $lowest) & 1)} {
            incr lowest
        }
        set step [expr {1 << ($lowest - 1)}]
    }
    set moved [expr {$down ? $code - $step : $code + $step}]
    expr {$moved < 0 || $moved > 255 ? $code : $moved}
}

# intended sequence before each edge
proc model {init edges resets} {
    global period
    set code x
    set early x
    set middle x
    set late x
    set phase 0
    set start 0
    set sampled 0
    set tracking 0
    set ready 0
    set lock 0
    set expected {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        if {$edge > 1} {
            set time [expr {($edge - 1) * $period}]
            if {![level_at $resets $time]} {
                set code $init
                lassign {0 0 0 0 0 0 0 0} phase start sampled early middle late tracking ready
                set lock 1
            } else {
                set lock [expr {!$ready || $phase in {14 15 0}}]
                set down [expr {$tracking ? $late : $middle}]
                if {$sampled && ($down || !$tracking || !$early)} {
                    set next_code [stepped $code $tracking $down]
                } else {
                    set next_code $code
                }
                if {$lock} {
                    set next_start [expr {$phase % 4 == 2 && (!$ready || $phase == 14)}]
                    if {$start} {
                        lassign [replica_flags $code] next_early next_middle next_late
                    } else {
                        lassign {0 0 0} next_early next_middle next_late
                    }
                    set ready [expr {$ready || (!$late && $sampled && $tracking && $early)}]
                    set tracking [expr {$tracking || ($code & 1)}]
                    set sampled $start
                    set start $next_start
                    set early $next_early
                    set middle $next_middle
                    set late $next_late
                }
                set code $next_code
                set phase [expr {($phase + 1) % 16}]
            }
        }
        set wake [expr {!$ready || $phase in {14 15}}]
        lappend expected [list $phase $start $wake $ready $code $lock]
    }
    return $expected
}

proc power_of_two {value} {
    expr {$value > 0 && ($value & ($value - 1)) == 0}
}

# run against the model and the rules
proc check_run {run init resets} {
    global period
    set problems {}
    set cycles [dict get $run cycles]
    set expected [model $init [llength $cycles] $resets]
    set lock_edges [lmap time [dict get $run lock_edges] {expr {$time / $period}}]
    set risen 0
    foreach change $resets {
        lassign $change at to
        if {$to} {
            set risen [expr {$at / $period}]
        }
    }

    set mismatch ""
    set previous ""
    set ready_cycle ""
    set ready_code ""
    set compares_after 0
    set moves_after 0
    set visited {}
    set previous_start 0
    foreach observed $cycles wanted $expected {
        lassign $observed edge start wake ready code tracking unknown
        lassign $wanted phase want_start want_wake want_ready want_code lock
        if {$want_code eq "x"} continue
        set passed [expr {$edge - 1 in $lock_edges}]
        if {$mismatch eq "" && ([list $start $wake $ready $code $passed] ne [list $want_start $want_wake $want_ready $want_code $lock])} {
            set mismatch "before edge $edge: start wake READY code lock_clock $start $wake $ready $code $passed, expected $want_start $want_wake $want_ready $want_code $lock"
        }
        if {$unknown && [level_at $resets [expr {($edge - 1) * $period}]]} {
            lappend problems "$unknown nets unknown before edge $edge"
        }
        if {$start eq "1"} {
            if {$previous_start} {
                lappend problems "start high for more than one cycle before edge $edge"
            }
            if {$phase % 4 != 3 || ($ready eq "1" && $phase != 15)} {
                lappend problems "start in phase $phase before edge $edge"
            }
        }
        set previous_start [expr {$start eq "1"}]
        if {![level_at $resets [expr {($edge - 1) * $period}]]} {
            if {$code ne $init} {
                lappend problems "code $code after a load of $init before edge $edge"
            }
        } elseif {$previous ne "" && $code ne $previous} {
            if {$code eq "x" || ![power_of_two [expr {abs($code - $previous)}]] || abs($code - $previous) > 64} {
                lappend problems "code from $previous to $code before edge $edge"
            }
        }
        if {$ready eq "1" && $ready_cycle eq "" && $edge - 1 > $risen} {
            set ready_cycle [expr {$edge - 1 - $risen}]
            set ready_code $code
        }
        if {$ready_cycle ne ""} {
            if {$start eq "1" && $tracking eq "1"} {
                incr compares_after
            }
            if {$code != $ready_code} {
                incr moves_after
            }
        }
        if {$tracking eq "1" && [lindex $visited end] ne $code} {
            lappend visited $code
        }
        set previous $code
    }
    if {$mismatch ne ""} {
        lappend problems $mismatch
    }
    foreach start [dict get $run starts] {
        lassign $start time wake code
        if {$wake ne "1"} {
            lappend problems "start at $time ps with wake $wake"
        }
    }
    foreach sample [dict get $run samples] {
        lassign $sample time wake
        if {$wake ne "1"} {
            lappend problems "sample at $time ps with wake $wake"
        }
    }
    lappend problems {*}[dict get $run violations]
    list $problems [dict create ready $ready_cycle code $ready_code \
        compares $compares_after moves $moves_after last $previous visited $visited]
}

proc inside {code} {
    lassign [replica_flags $code] early middle late
    expr {$early && !$late}
}

set rows {}

proc row {name runs ready latest moved result} {
    global rows
    lappend rows [list $name $runs $ready $latest $moved $result]
}

# acquisitions over a list of targets
proc sweep {cells targets fraction middle} {
    global period
    set rise [list [list [expr {2 * $period + 3 * $period / 4}] 1]]
    set failures {}
    set risen 0
    set latest 0
    set moved 0
    set settled {}
    foreach target $targets {
        set run [simulate $cells 128 $target $fraction 214 $rise 8 $middle]
        lassign [check_run $run 128 $rise] problems summary
        set ready [dict get $summary ready]
        set code [dict get $summary code]
        if {$ready ne ""} {
            incr risen
            set latest [expr {max($latest, $ready)}]
            incr moved [dict get $summary moves]
            lappend settled [list $code {*}[margins $code]]
            if {$ready > 64} {
                lappend problems "READY after $ready cycles"
            }
            if {![inside $code]} {
                lappend problems "code $code at READY outside the window"
            }
            if {[dict get $summary compares] < 8 || [dict get $summary moves]} {
                lappend problems "[dict get $summary moves] code changes in [dict get $summary compares] compares after READY"
            }
        } else {
            lappend problems "READY low, last code [dict get $summary last]"
        }
        if {[llength $problems]} {
            lappend failures "target $target: [lindex $problems 0]"
        }
    }
    list $failures $risen $latest $moved $settled
}

# Reports a sweep and returns its settled codes with their margins, each
# {code early late middle step}
proc sweep_case {cells name targets fraction} {
    lassign [sweep $cells $targets $fraction 0.5] failures ready latest moved settled
    set passed [expr {![llength $failures]}]
    report $name $passed [expr {$passed ? "[llength $targets] targets, READY by cycle $latest, no code change after it" \
        : "[llength $failures] of [llength $targets] targets, [lindex $failures 0]"}]
    row $name [llength $targets] $ready $latest $moved [expr {$passed ? "ok" : "FAIL"}]
    return $settled
}

proc targets {first last step} {
    set values {}
    for {set target $first} {$target <= $last} {set target [expr {$target + $step}]} {
        lappend values $target
    }
    return $values
}

# For CODE, ps from early to the sampling edge, from the sampling edge to
# late and from the sampling edge to middle, and the larger DAC step next
# to the code in ps.
proc margins {code} {
    global constant window middle_offset available
    set delays [lmap neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        expr {round($constant / ($neighbour + 32.0))}
    }]
    lassign $delays below delay above
    list [expr {$available - $delay}] [expr {$delay + $window - $available}] \
        [expr {$delay + $middle_offset - $available}] [expr {max($below - $delay, $delay - $above)}]
}

# Where the settled codes place the window around the sampling edge, from
# {code early late middle step} at READY. The search leaves middle within
# one DAC step of the edge, and tracking moves a code only to bring early
# or late across it.
proc placement {settled} {
    global period setup
    if {![llength $settled]} {
        return {0 "no target settled" -}
    }
    set stray [lmap entry $settled {
        lassign $entry code early late middle step
        expr {abs($middle) > $step ? $code : [continue]}
    }]
    set detail {}
    foreach net {early late} index {1 2} side {before after} {
        set sorted [lsort -integer -index $index $settled]
        set least [lindex $sorted 0 $index]
        set most [lindex $sorted end $index]
        set text [format "%s %d to %d ps (%.2f to %.2f %% of the period) %s the sampling edge" \
            $net $least $most [expr {100.0 * $least / $period}] [expr {100.0 * $most / $period}] $side]
        set close [lsort -integer -unique [lmap entry $settled {
            expr {[lindex $entry $index] < $setup ? [lindex $entry 0] : [continue]}
        }]]
        if {[llength $close] == 1} {
            append text ", within $setup ps at code $close"
        } elseif {[llength $close]} {
            append text ", within $setup ps at codes [lindex $close 0] to [lindex $close end]"
        }
        lappend detail $text
    }
    set detail "at READY [join $detail {, }]"
    if {[llength $stray]} {
        append detail ", middle beyond a DAC step of the edge at codes [join $stray {, }]"
    } else {
        append detail ", middle within a DAC step of the edge"
    }
    list [expr {![llength $stray]}] $detail [lindex [lsort -integer -index 1 $settled] 0 1]
}

proc rise_at {edge} {
    global period
    list [list [expr {$edge * $period + 3 * $period / 4}] 1]
}

proc table {} {
    global rows
    set format "%-44s %7s %7s %7s %7s  %s"
    puts ""
    puts [format $format case runs READY latest moved result]
    foreach row $rows {
        puts [format $format {*}$row]
    }
}

proc quick_cases {cells} {
    sweep_case $cells "window 3.6 %, every seventh target" [targets 1 254 7] 0.036
}

proc cases {cells} {
    global period

    # acquisition over the code range
    set settled [sweep_case $cells "window 3.6 %, targets 1 to 254" [targets 1 254 1] 0.036]
    lappend settled {*}[sweep_case $cells "window 3.6 %, targets 1.5 to 253.5" [targets 1.5 253.5 1] 0.036]
    sweep_case $cells "window 8 %, every third target" [targets 1 254 3] 0.08
    lassign [placement $settled] held detail
    finding "settled window at 3.6 %" $held "$detail, over [llength $settled] targets"

    # middle at a quarter of the window
    set name "window 3.6 %, middle at a quarter"
    set quarter [targets 1.5 253.5 5]
    lassign [sweep $cells $quarter 0.036 0.25] failures ready latest moved settled
    lassign [placement $settled] held detail least
    finding $name [expr {$held && ![llength $failures]}] \
        "$detail, over [llength $settled] targets[expr {[llength $failures] ? ", [lindex $failures 0]" : ""}]"
    row $name [llength $quarter] $ready $latest $moved "early $least ps"

    # window narrower than a step
    set runs 0
    set toggling 0
    set problems {}
    set changes {}
    foreach base [targets 1 249 8] {
        set target [expr {$base + 0.5}]
        set run [simulate $cells 128 $target 0.002 200 [rise_at 2]]
        lassign [check_run $run 128 [rise_at 2]] found summary
        lappend problems {*}$found
        incr runs
        set visited [dict get $summary visited]
        if {[dict get $summary ready] eq "" && [lsort -integer -unique $visited] eq [list $base [expr {$base + 1}]]} {
            incr toggling
            lappend changes [expr {[llength $visited] - 1}]
        }
    }
    set changes [lsort -integer $changes]
    finding "window 0.2 %, narrower than a step" [expr {![llength $problems] && $toggling == $runs}] \
        "$toggling of $runs targets between two codes toggle between them with READY low, [lindex $changes 0] to [lindex $changes end] code changes in 200 cycles[expr {[llength $problems] ? ", [lindex $problems 0]" : ""}]"
    row "window 0.2 %, targets between codes" $runs 0 - [expr {[tcl::mathop::+ 0 {*}$changes]}] "toggles"

    # targets beyond the ends
    foreach {target end} {-8 0 300 255} {
        set run [simulate $cells 128 $target 0.036 214 [rise_at 2]]
        lassign [check_run $run 128 [rise_at 2]] problems summary
        set last [dict get $summary last]
        set held [expr {![llength $problems] && [dict get $summary ready] eq "" && $last == $end}]
        finding "target $target, beyond the codes" $held \
            "the code saturates at $last and READY stays low for 212 cycles[expr {[llength $problems] ? ", [lindex $problems 0]" : ""}]"
        row "target $target, beyond the codes" 1 0 - - "saturates at $last"
    }

    # odd start code
    foreach {target limited} {140 0 20 1} {
        set run [simulate $cells 129 $target 0.036 [expr {$limited ? 520 : 214}] [rise_at 2] 8]
        lassign [check_run $run 129 [rise_at 2]] problems summary
        set ready [dict get $summary ready]
        set first [lindex [dict get $run cycles] 3]
        if {[lindex $first 5] ne "1"} {
            lappend problems "tracking low after the first edge"
        }
        if {$ready eq "" || ![inside [dict get $summary code]]} {
            lappend problems "READY [expr {$ready eq "" ? "low" : "at code [dict get $summary code]"}]"
        }
        set detail "tracking from the first edge, READY after $ready cycles at code [dict get $summary code]"
        if {$limited} {
            finding "INIT 129, target $target" [expr {![llength $problems] && $ready > 64}] \
                "$detail, one code a compare[expr {[llength $problems] ? ", [lindex $problems 0]" : ""}]"
            row "INIT 129, target $target" 1 1 $ready [dict get $summary moves] "READY late"
        } else {
            report "INIT 129, target $target" [expr {![llength $problems]}] \
                [expr {[llength $problems] ? [lindex $problems 0] : $detail}]
            row "INIT 129, target $target" 1 1 $ready [dict get $summary moves] [expr {[llength $problems] ? "FAIL" : "ok"}]
        }
    }

    # RST_N low while tracking, which clears the sequencer at the next edge
    foreach {name fall rise target} {
        "RST_N low for three edges" 80.75 83.75 77
        "RST_N falls while CLK is high" 80.25 83.75 77
    } {
        set resets [list [lindex [rise_at 2] 0] \
            [list [expr {round($fall * $period)}] 0] [list [expr {round($rise * $period)}] 1]]
        set run [simulate $cells 128 $target 0.036 [expr {int($rise) + 64 + 48}] $resets]
        lassign [check_run $run 128 $resets] problems summary
        set ready [dict get $summary ready]
        set before [lindex [dict get $run cycles] [expr {int($fall) - 1}]]
        set after [lindex [dict get $run cycles] [expr {int($fall) + 1}]]
        if {[lindex $before 3] ne "1" || [lindex $after 3] ne "0"} {
            lappend problems "READY [lindex $before 3] before RST_N fell and [lindex $after 3] after the next edge"
        }
        if {$ready eq "" || $ready > 64 || ![inside [dict get $summary code]] || [dict get $summary moves]} {
            lappend problems "READY again after [expr {$ready eq "" ? "none" : $ready}] cycles at code [dict get $summary code]"
        }
        report $name [expr {![llength $problems]}] [expr {[llength $problems] ? [lindex $problems 0] : \
            "READY falls at the next edge and rises again after $ready cycles"}]
        row $name 1 1 $ready [dict get $summary moves] [expr {[llength $problems] ? "FAIL" : "ok"}]
    }

    # A pulse of RST_N that no edge sees changes nothing.
    set resets [list [lindex [rise_at 2] 0] [list [expr {round(80.55 * $period)}] 0] \
        [list [expr {round(80.95 * $period)}] 1]]
    set run [simulate $cells 128 77 0.036 [expr {80 + 64 + 48}] $resets]
    lassign [check_run $run 128 $resets] problems summary
    set fell [llength [lsearch -all -index 3 [lrange [dict get $run cycles] 79 end] 0]]
    if {$fell} {
        lappend problems "READY low in $fell cycles after the pulse"
    }
    report "RST_N low between two edges" [expr {![llength $problems]}] \
        [expr {[llength $problems] ? [lindex $problems 0] : "no edge sees RST_N low, and the lock goes on at code [dict get $summary code]"}]
    row "RST_N low between two edges" 1 1 [dict get $summary ready] [dict get $summary moves] \
        [expr {[llength $problems] ? "FAIL" : "ok"}]
}

# Garbled copies of the schematic, each of which must fail the test with a
# FAIL line that matches its pattern
proc garbled_cases {path scratch} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set variants [dict create \
        "missing schematic" [list "" {can't be read}] \
        "truncated schematic" [list [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n] {no \.ends}] \
        "replica without middle" [list [regsub -all {(Xhalf_output_second_[np]) middle} $text {\1 half_output}] \
            {the replica drives no middle}] \
        "compare_late with CLK and D swapped" [list [regsub {(Xcompare_late) (\S+) (\S+)} $text {\1 \3 \2}] \
            {nets unknown before edge}] \
        "compare_down with A0 and A1 swapped" [list [regsub {(Xcompare_down) (\S+) (\S+)} $text {\1 \3 \2}] \
            {before edge \d+: start wake READY code lock_clock .*, expected}] \
        "state_inside left out" [list [regsub -line {^Xstate_inside .*\n} $text {}] \
            {inside at state_ready_next B has no driver}] \
        "step_track on BIAS1 for tracking" [list [regsub {(Xstep_track) tracking} $text {\1 BIAS1}] \
            {before edge \d+: start wake READY code lock_clock .*, expected}]]
    set index 0
    dict for {name variant} $variants {
        lassign $variant garbled pattern
        if {$garbled eq $text} {
            report "fails on $name" 0 "the garbled copy equals the schematic"
            row "fails on $name" 1 - - - FAIL
            continue
        }
        set copy [file join $scratch garbled_[incr index].spice]
        if {$garbled ne ""} {
            set channel [open $copy w]
            puts -nonewline $channel $garbled
            close $channel
        }
        set status [catch {exec [info nameofexecutable] [info script] --schematic $copy 2>@1} output]
        set reason [lindex [lsearch -all -inline -regexp [split $output \n] ^FAIL] 0]
        set refused [expr {$status != 0 && [regexp -- $pattern $reason]}]
        report "fails on $name" $refused [expr {$status ? $reason : "passed"}]
        row "fails on $name" 1 - - - [expr {$refused ? "refused" : "FAIL"}]
    }
}

if {[lindex $argv 0] eq "--schematic"} {
    if {[catch {read_schematic [lindex $argv 1]} cells]} {
        report "reads [lindex $argv 1]" 0 $cells
    } else {
        quick_cases $cells
    }
} else {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lock_logic.[pid]]
    file mkdir $scratch
    set path [file join $scratch bias_lock.spice]
    set parameters [vietile::parameters::load [file join $root blocks buck parameters.tcl]]
    vietile::schematic::write $parameters bias_lock $path
    if {[catch {read_schematic $path} cells]} {
        report "reads the written bias_lock" 0 $cells
    } else {
        report "reads the written bias_lock" 1 "[llength $cells] kit cells"
        cases $cells
        garbled_cases $path $scratch
    }
    file delete -force $scratch
    table
}

puts [expr {$failures ? "$failures failed" : "all passed"}]
exit [expr {$failures ? 1 : 0}]
