# search logic through the kit's stock flow, then timing at the slow and fast corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set corners [list slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
                  fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set derate 0.05

proc say {text} {
    puts "logic_flow: $text"
    flush stdout
}

# Count the violations in a detailed-routing DRC report; an empty report has none.
proc route_violations {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    set other [regexp -all -line {\S} $text]
    if {$other > 0 && $count == 0} {
        error "unread DRC report"
    }
    return $count
}

# Read the slack lines that the timing script prints.
proc slacks {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^slack (setup|hold) (\S+)$} $line -> kind value]} {
            # an unconstrained design reports an infinite slack, which is no figure
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "garbled $kind slack '$value'"
            }
            dict set found $kind $value
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $found $kind]} {
            error "no $kind slack"
        }
    }
    return $found
}

if {[info exists ::argv0] && [file tail $::argv0] eq "flow.tcl"} {
    set work [file join $root build flow]
    set results [file join $work results ihp-sg13g2 search_logic base]
    set reports [file join $work reports ihp-sg13g2 search_logic base]
    file delete -force $work
    file mkdir $work
    cd $work

    # run the stock flow
    say "make -f \$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk"
    set env(TMPDIR) /tmp
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
                    DESIGN_CONFIG=[file join $root flow config.mk] NUM_CORES=2 >& flow.log} message]} {
        say "the flow failed: see [file join $work flow.log]"
        exit 1
    }
    set f [open [file join $reports 5_route_drc.rpt]]
    set violations [route_violations [read $f]]
    close $f

    # time the routed netlist with its parasitics, one corner at a time
    set figures [dict create]
    foreach {corner liberty} $corners {
        set script [file join $work sta_$corner.tcl]
        set f [open $script w]
        puts $f "read_liberty $liberty"
        puts $f "read_verilog [file join $results 6_final.v]"
        puts $f "link_design search_logic"
        puts $f "read_sdc [file join $results 6_final.sdc]"
        puts $f "read_spef [file join $results 6_final.spef]"
        puts $f "set_propagated_clock \[all_clocks\]"
        puts $f "set_timing_derate -early [expr {1.0 - $derate}]"
        puts $f "set_timing_derate -late [expr {1.0 + $derate}]"
        puts $f "puts \"slack setup \[expr {\[sta::worst_slack_cmd max\] * 1e9}\]\""
        puts $f "puts \"slack hold \[expr {\[sta::worst_slack_cmd min\] * 1e9}\]\""
        puts $f "exit"
        close $f
        say "sta at the $corner corner with a [expr {int($derate * 100)}]% derate"
        set text [exec sta -no_init -no_splash -exit $script 2>@1]
        dict set figures $corner [slacks $text]
    }

    puts "route_violations = $violations"
    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = [dict get $figures $corner setup]"
        puts "hold_slack_${corner}_ns = [dict get $figures $corner hold]"
    }
}
