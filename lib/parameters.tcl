namespace eval vietile::parameters {}

# The parameter file is Tcl run in a safe interpreter, so it can only declare.
proc vietile::parameters::load {path} {
    if {![file readable $path]} {
        error "parameter file $path can't be read"
    }
    set reader [interp create -safe]
    set found [dict create block "" cells [dict create]]
    interp alias $reader block {} vietile::parameters::declare_block found
    interp alias $reader cell {} vietile::parameters::declare_cell found
    set channel [open $path]
    set text [read $channel]
    close $channel
    try {
        $reader eval $text
    } on error message {
        interp delete $reader
        error "parameter file $path: $message"
    }
    interp delete $reader
    if {[dict get $found block] eq ""} {
        error "parameter file $path names no block"
    }
    return $found
}

proc vietile::parameters::declare_block {store name} {
    upvar 1 $store found
    dict set found block $name
}

proc vietile::parameters::declare_cell {store name description} {
    if {[llength $description] % 2} {
        error "cell $name: description is not a list of keys and values"
    }
    upvar 1 $store found
    if {[dict exists $found cells $name]} {
        error "cell $name is declared twice"
    }
    dict set found cells $name $description
}

proc vietile::parameters::cell {parameters name} {
    if {![dict exists $parameters cells $name]} {
        error "no cell $name in block [dict get $parameters block]"
    }
    dict get $parameters cells $name
}

proc vietile::parameters::cells {parameters} {
    dict keys [dict get $parameters cells]
}

# keys NAME and NAME_* of a cell description, in the order written, such as
# the pairs or the guard rings of a cell
proc vietile::parameters::entries {description name} {
    lmap key [dict keys $description] {
        if {$key ne $name && ![string match ${name}_* $key]} continue
        set key
    }
}

# The kind of drawer that a cell names and its name, {leaf comparator} or
# {tiler delay_line}
proc vietile::parameters::drawer {cell description} {
    foreach kind {leaf tiler} {
        if {[dict exists $description $kind]} {
            return [list $kind [dict get $description $kind]]
        }
    }
    error "cell $cell names no leaf or tiler"
}
