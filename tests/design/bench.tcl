# bench runs for the design tests

# Each bench takes its corners one after the other, because one signoff sim over several
# corners refuses a deck that does not use the supply those corners set.
proc start_benches {corners} {
    global channel
    dict for {name list} $corners {
        puts "design: signoff sim $name at [join $list {, }]"
        set runs [lmap corner $list {
            format "signoff sim signoff/didymorect.toml %s --corner %s" $name $corner
        }]
        set channel($name) [open [list | sh -c "set -e; [join $runs {; }]" 2>@1] r]
    }
    flush stdout
}

# Wait for one bench and return its figures at a corner as a dict.
proc bench {name corner} {
    global channel output
    if {![info exists output($name)]} {
        set output($name) [read $channel($name)]
        if {[catch {close $channel($name)} message]} {
            error "signoff sim $name failed: $message\n$output($name)"
        }
    }
    return [parse $name $corner $output($name)]
}

# Read the figures line that signoff sim prints for a bench at a corner.
proc parse {name corner output} {
    if {![regexp -line "^$name $corner: (.*)$" $output -> list]} {
        error "no figures from $name at $corner:\n$output"
    }
    set figures [dict create]
    foreach item [split $list ","] {
        if {![regexp {^\s*(\S+)=(\S+)\s*$} $item -> key value] || ![string is double -strict $value]} {
            error "garbled figure '$item' from $name"
        }
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing"
    }
    return [dict get $figures $name]
}

# A budget missed and listed in signoff/pending is printed and passes; any other miss fails.
proc budget {key value op limit} {
    if {[expr "$value $op $limit"]} {
        return pass
    }
    set f [open signoff/pending r]
    set pending [read $f]
    close $f
    if {[regexp -line "^$key\\s" $pending]} {
        puts "design: listed miss $key: $value against $op $limit"
        return pass
    }
    return "miss: $value against $op $limit"
}
