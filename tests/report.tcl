set failures 0
proc report {name passed detail} {
    global failures
    puts [format "%s %s: %s" [expr {$passed ? "ok  " : "FAIL"}] $name $detail]
    if {!$passed} {
        incr failures
    }
}

# a case that shows a limit of the design, failed when it does not behave
# as the detail says
proc finding {name held detail} {
    global failures
    puts [format "%s %s: %s" [expr {$held ? "note" : "FAIL"}] $name $detail]
    if {!$held} {
        incr failures
    }
}
