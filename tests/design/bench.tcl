# bench runs for the design tests

source [file join [file dirname [info script]] figures.tcl]

# Start one signoff sim of a bench at one corner and one point, in an output folder of its own, so that every
# corner runs side by side. Returns the channel of the run.
proc start_sim {config name corner point out} {
    set command [list signoff sim $config $name --corner $corner -j 1 --out $out]
    if {[llength $point]} {
        lappend command --at [lindex $point 0]=[lindex $point 1]
    }
    file delete -force $out
    return [open [concat | $command 2>@1] r]
}

# Folder of the one bench run that start_sim left in its output folder. signoff names it after the corner and
# the point as it formats them (2 as 2.0), so it is found rather than rebuilt.
proc run_folder {out name} {
    set folders [glob -nocomplain -type d -directory [file join $out spec $name] *]
    if {[llength $folders] != 1} {
        error "expected one run of $name in $out, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# Start every bench at its corners, side by side.
proc start_benches {corners} {
    global channel
    dict for {name list} $corners {
        puts "design: signoff sim $name at [join $list {, }]"
        foreach corner $list {
            set channel($name,$corner) [start_sim signoff/didymorect.toml $name $corner {} [file join build design $name $corner]]
        }
    }
    flush stdout
}

# Wait for one bench at a corner and return its figures as a dict.
proc bench {name corner} {
    global output
    bench_wait $name $corner
    return [parse $name $corner $output($name,$corner)]
}

# Wait for one bench at a corner and return every figure its deck printed, from its log.
proc bench_log {name corner} {
    bench_wait $name $corner
    return [read_figures [file join [run_folder [file join build design $name $corner] $name] run.log]]
}

proc bench_wait {name corner} {
    global channel output
    if {![info exists output($name,$corner)]} {
        set output($name,$corner) [read $channel($name,$corner)]
        if {[catch {close $channel($name,$corner)} message]} {
            error "signoff sim $name at $corner failed: $message\n$output($name,$corner)"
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
