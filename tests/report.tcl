set failures 0
proc report {name passed detail} {
    global failures
    puts [format "%s %s: %s" [expr {$passed ? "ok  " : "FAIL"}] $name $detail]
    if {!$passed} {
        incr failures
    }
}
