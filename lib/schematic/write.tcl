namespace eval vietile::schematic {
    variable home [file dirname [file normalize [info script]]]
}

# writes CELL to PATH, returns its device count
proc vietile::schematic::write {parameters cell path} {
    set description [vietile::parameters::cell $parameters $cell]
    set kind [lindex [vietile::parameters::drawer $cell $description] 1]
    switch -- $kind {
        comparator {
            lassign [comparator $description] ports devices
        }
        delay_line {
            lassign [delay_line $description] ports devices
        }
        ramp_line {
            lassign [ramp_line $description] ports devices
        }
        counter {
            return [counter_write $cell $description $path]
        }
        bias_lock {
            return [bias_lock_write $cell $description $path]
        }
        default {
            error "cell $cell: no schematic for $kind"
        }
    }
    save $cell $ports [lmap device $devices {
        lassign $device name d g s b model w l
        string cat "X$name $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
    }] $path
    count $path
}

# writes the subcircuit CELL with PORTS and the instance lines INSTANCES to PATH
proc vietile::schematic::save {cell ports instances path} {
    set lines [concat [list "* $cell" ".subckt $cell [join $ports]"] $instances [list ".ends $cell" ""]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# device instances in a schematic
proc vietile::schematic::count {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    llength [lsearch -all -regexp $lines {^[XxMm]}]
}

# tclsh lib/schematic/write.tcl PARAMETERS CELL OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh [info script] PARAMETERS CELL OUTPUT"
        exit 2
    }
    foreach part {parameters.tcl schematic/comparator.tcl leaf/delay_unit.tcl schematic/delay_line.tcl schematic/ramp_line.tcl kit.tcl leaf/counter_slice.tcl schematic/counter.tcl schematic/bias_lock.tcl} {
        source [file join $vietile::schematic::home .. $part]
    }
    lassign $argv parameters cell output
    if {[catch {
        set count [vietile::schematic::write [vietile::parameters::load $parameters] $cell $output]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "$cell: $count devices"
}
