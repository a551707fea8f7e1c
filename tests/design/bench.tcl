# bench runs for the design tests

source [file join [file dirname [info script]] figures.tcl]

# Each bench takes its corners one after the other, because one signoff sim over several
# corners refuses a deck that does not use the supply those corners set. The next run of a
# bench empties its folder, so each corner's run is copied to build/design first.
proc start_benches {corners} {
    global channel
    dict for {name list} $corners {
        puts "design: signoff sim $name at [join $list {, }]"
        set runs [lmap corner $list {
            set folder build/signoff/didymorect.sim.$name/spec/$name/$corner
            set keep build/design/$name
            format "signoff sim signoff/didymorect.toml %s --corner %s && mkdir -p %s && rm -rf %s/%s && cp -r %s %s/" \
                $name $corner $keep $keep $corner $folder $keep
        }]
        set channel($name) [open [list | sh -c "set -e; [join $runs {; }]" 2>@1] r]
    }
    flush stdout
}

# Wait for one bench and return its figures at a corner as a dict.
proc bench {name corner} {
    global output
    bench_wait $name
    return [parse $name $corner $output($name)]
}

# Wait for one bench and return every figure its deck printed at a corner, from its log.
proc bench_log {name corner} {
    bench_wait $name
    return [read_figures [file join build design $name $corner run.log]]
}

proc bench_wait {name} {
    global channel output
    if {![info exists output($name)]} {
        set output($name) [read $channel($name)]
        if {[catch {close $channel($name)} message]} {
            error "signoff sim $name failed: $message\n$output($name)"
        }
    }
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
