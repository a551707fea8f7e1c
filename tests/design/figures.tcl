# figures printed by a bench

# Read every "name = value" line of a run log into a dict, the last one of a name winning.
proc read_figures {log} {
    if {![file exists $log]} {
        error "no log $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in $log"
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    set value [dict get $figures $name]
    # Tcl takes nan and inf as doubles, and a failed measure prints them
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "garbled figure $name=$value"
    }
    return $value
}

# Compare a figure with its limit; abs<= bounds the magnitude.
proc judge {value op limit} {
    switch -- $op {
        abs<= {set met [expr {abs($value) <= $limit}]}
        <= - >= - < - > - == {set met [expr "$value $op $limit"]}
        default {error "unknown operator $op"}
    }
    return [expr {$met ? "met" : "missed"}]
}
