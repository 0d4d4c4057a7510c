if {[catch {
    lappend auto_path $env(CENTROID_LIB)
    package require vietile
    set parameters [vietile::parameters::load $env(CENTROID_PARAMETERS)]
    set cell $env(CENTROID_CELL)
    set description [dict get [vietile::parameters::cell $parameters $cell] pair]

    load $cell
    vietile::tiler::pair $cell $description tail
    load $cell
    gds write [file join $env(CENTROID_OUT) $cell.gds]
} message]} {
    puts "build $env(CENTROID_CELL): $message"
    exit 1
}
exit 0
