set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require vietile

proc build {root} {
    set build [file join $root build]
    set parameters [vietile::parameters::load [file join $root blocks buck parameters.tcl]]
    foreach folder {gds lef schematic} {
        file mkdir [file join $build $folder]
    }

    foreach cell [vietile::parameters::cells $parameters] {
        set description [vietile::parameters::cell $parameters $cell]
        set run [file join $build run $cell]
        file delete -force $run
        file mkdir $run
        cd $run

        lassign [vietile::parameters::drawer $cell $description] kind name
        set drawer vietile::${kind}::$name
        if {[info commands $drawer] eq ""} {
            error "cell $cell: no $drawer"
        }
        set drawn [$drawer $cell $description]
        magic::save $cell
        magic::gds write [file join $build gds $cell.gds]
        magic::lef write
        file rename -force [file join $run $cell.lef] [file join $build lef $cell.lef]
        set count [vietile::schematic::write $parameters $cell [file join $build schematic $cell.spice]]

        lassign [dict get $drawn bounds] x0 y0 x1 y1
        set width [vietile::draw::um [expr {$x1 - $x0}]]
        set height [vietile::draw::um [expr {$y1 - $y0}]]
        puts "build: $cell $count devices, $width um x $height um"
    }
    cd $root
}

if {[catch {build $root} message]} {
    puts "build: failed: $::errorInfo"
    exit 1
}
quit -noprompt
