set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require vietile
source [file join $root tests report.tcl]
source [file join $root tests kit_logic.tcl]

# Settle the gates of CELLS from the flip-flop outputs and the inputs in
# NETS, then clock the flip-flops once if the clock gate passes the edge.
proc clock_once {cells netsVar} {
    upvar 1 $netsVar nets
    for {set pass 0} {$pass < [llength $cells]} {incr pass} {
        set changed 0
        foreach cell $cells {
            lassign $cell name kind connections
            if {$kind in {sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dlclkp_1}} continue
            set in [dict create]
            foreach {pin net} $connections {
                if {[dict exists $nets $net]} {
                    dict set in $pin [dict get $nets $net]
                }
            }
            if {[catch {gate $kind $in} result]} continue
            foreach {pin value} $result {
                if {![dict exists $connections $pin]} continue
                set net [dict get $connections $pin]
                if {![dict exists $nets $net] || [dict get $nets $net] != $value} {
                    dict set nets $net $value
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    if {![dict get $nets gate]} {
        return
    }
    set next {}
    foreach cell $cells {
        lassign $cell name kind connections
        if {$kind ne "sky130_fd_sc_hd__sdfxtp_1"} continue
        set source [expr {[dict get $nets [dict get $connections SCE]] ? "SCD" : "D"}]
        lappend next [dict get $connections Q] [dict get $nets [dict get $connections $source]]
    }
    dict for {net value} $next {
        dict set nets $net $value
    }
}

# One edge with RST_N, COUNT, DOWN, the step bit and INIT, on fresh
# combinational nets. Returns the code after the edge.
proc edge {cells netsVar bits steps code rst_n count down step init} {
    upvar 1 $netsVar nets
    set kept [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        dict set kept $code$k [dict get $nets $code$k]
        dict set kept INIT$k [expr {($init >> $k) & 1}]
        if {$steps} {
            dict set kept STEP$k [expr {$k == $step}]
        }
    }
    dict set kept RST_N $rst_n
    dict set kept COUNT $count
    dict set kept DOWN $down
    set nets $kept
    clock_once $cells nets
    code_of $nets $code $bits
}

proc saturated {value delta top} {
    set moved [expr {$value + $delta}]
    expr {$moved < 0 || $moved > $top ? $value : $moved}
}

# random loads and counts against the saturating model
proc random_run {name description runs} {
    lassign [vietile::schematic::counter $description] ports cells
    lassign [vietile::schematic::counter_options $description] bits steps code
    set top [expr {(1 << $bits) - 1}]
    expr {srand(7)}
    set nets [dict create]
    for {set k 0} {$k < $bits} {incr k} {
        dict set nets $code$k 0
    }
    set model [edge $cells nets $bits $steps $code 0 0 0 0 $top]
    set wrong {}
    if {$model != $top} {
        lappend wrong "load gave $model"
    }
    for {set run 0} {$run < $runs} {incr run} {
        set pick [expr {int(rand() * 10)}]
        set down [expr {int(rand() * 2)}]
        set step [expr {$steps ? int(rand() * $bits) : 0}]
        if {$pick == 0} {
            set init [expr {int(rand() * ($top + 1))}]
            set got [edge $cells nets $bits $steps $code 0 1 $down $step $init]
            set model $init
        } elseif {$pick == 1} {
            set got [edge $cells nets $bits $steps $code 1 0 $down $step 0]
        } else {
            set got [edge $cells nets $bits $steps $code 1 1 $down $step 0]
            set model [saturated $model [expr {($down ? -1 : 1) << $step}] $top]
        }
        if {$got != $model} {
            lappend wrong "step $run: $got, model $model"
        }
    }
    report $name [expr {![llength $wrong]}] [expr {[llength $wrong] ? [lindex $wrong 0] : "$runs edges agree"}]
}

random_run "bias counter, random steps" {tiler counter bits 8 steps 1 code BIAS} 3000
random_run "6-bit counter" {tiler counter bits 6 code DEAD} 2000
random_run "7-bit counter" {tiler counter bits 7 steps 0 code OFF} 2000

# the acquisition from 128 reaches every odd code without a hold
set description {tiler counter bits 8 steps 1 code BIAS}
lassign [vietile::schematic::counter $description] ports cells
set missed {}
for {set target 1} {$target < 256} {incr target 2} {
    set nets [dict create]
    for {set k 0} {$k < 8} {incr k} {
        dict set nets BIAS$k 0
    }
    set value [edge $cells nets 8 1 BIAS 0 0 0 0 128]
    for {set step 6} {$step >= 0} {incr step -1} {
        set value [edge $cells nets 8 1 BIAS 1 1 [expr {$value > $target}] $step 0]
    }
    if {$value != $target} {
        lappend missed "$target gave $value"
    }
}
report "acquisition of every odd code" [expr {![llength $missed]}] \
    [expr {[llength $missed] ? [lindex $missed 0] : "128 positions"}]

# transistors of the written schematics
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] counter_logic.[pid]]
foreach {description wanted} {
    {tiler counter bits 8 steps 1 code BIAS} 538
    {tiler counter bits 6 code DEAD} 382
    {tiler counter bits 7 code OFF} 440
} {
    set parameters [dict create block test cells [dict create trial $description]]
    set count [vietile::schematic::write $parameters trial [file join $scratch trial.spice]]
    report "transistors of [dict get $description bits] bits" [expr {$count == $wanted}] "$count, expected $wanted"
}
file delete -force $scratch

# refused descriptions
foreach {name description says} {
    "one bit" {tiler counter bits 1 code BIAS} "2 or more"
    "no code" {tiler counter bits 8} "no code"
    "steps of 2" {tiler counter bits 8 steps 2 code BIAS} "0 or 1"
    "lower-case code" {tiler counter bits 8 code bias} "upper-case"
} {
    set refused [catch {vietile::schematic::counter $description} message]
    report "refuses $name" [expr {$refused && [string match "*$says*" $message]}] $message
}

puts [expr {$failures ? "$failures failed" : "all passed"}]
exit [expr {$failures ? 1 : 0}]
