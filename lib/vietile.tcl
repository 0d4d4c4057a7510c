namespace eval vietile {
    variable home [file dirname [file normalize [info script]]]
}

# parts that run anywhere
source [file join $vietile::home parameters.tcl]
source [file join $vietile::home schematic write.tcl]
source [file join $vietile::home schematic comparator.tcl]
source [file join $vietile::home leaf delay_unit.tcl]
source [file join $vietile::home schematic delay_line.tcl]
source [file join $vietile::home schematic ramp_line.tcl]
source [file join $vietile::home tiler mirror.tcl]
source [file join $vietile::home tiler capacitor.tcl]
source [file join $vietile::home kit.tcl]
source [file join $vietile::home leaf counter_slice.tcl]
source [file join $vietile::home schematic counter.tcl]
source [file join $vietile::home schematic bias_lock.tcl]

# parts that need magic
proc vietile::in_magic {} {
    expr {[info commands ::magic::tech] ne "" || [info commands ::tech] ne ""}
}

if {[vietile::in_magic]} {
    foreach part {draw/paint draw/strip draw/route leaf/ring_segment tiler/pair tiler/guard_ring tiler/rows tiler/delay_line tiler/ramp_line leaf/comparator} {
        source [file join $vietile::home $part.tcl]
    }
    foreach part {draw/cells draw/grid tiler/counter tiler/bias_lock} {
        source [file join $vietile::home $part.tcl]
    }
}

package provide vietile 0.1
