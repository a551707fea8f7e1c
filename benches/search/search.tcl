# search bench runs

namespace eval search {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable period_us 10.0
    variable read_after_us 1.5
    variable window {0.05 0.45}
    variable early_end_us 1.0
    variable max_step 100p
    variable sweep_step 120p
    variable step_limit 0.15
    variable configurations {0 1 2 3 4}
    variable stages {12 6 4 3 2}
}

proc search::say {text} {
    puts "search: $text"
    flush stdout
}

# Read "name = number" lines; anything else that has an equals sign and a name is an error.
proc search::parse_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "garbled figure '$name': '$value'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Return one figure, failing when the run did not print it.
proc search::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure '$name' missing"
    }
    return [dict get $figures $name]
}

# Decode configuration pins sampled as voltages.
proc search::decode_cfg {v2 v1 v0 vdd} {
    set code 0
    foreach v [list $v2 $v1 $v0] {
        if {![string is double -strict $v]} {
            error "garbled configuration pin '$v'"
        }
        if {$v > 0.6 * $vdd} {
            set bit 1
        } elseif {$v < 0.4 * $vdd} {
            set bit 0
        } else {
            error "configuration pin at $v V is neither low nor high"
        }
        set code [expr {2 * $code + $bit}]
    }
    if {$code > 4} {
        error "configuration $code does not exist"
    }
    return $code
}

# Best configuration and its current.
proc search::best {currents} {
    set best -1
    set best_current -1e99
    dict for {cfg current} $currents {
        if {$current > $best_current} {
            set best $cfg
            set best_current $current
        }
    }
    if {$best < 0} {
        error "no configuration currents"
    }
    return $best
}

# Neighbouring pair whose ratio lies closest above the step limit; the largest ratio
# when none reaches it. Returns {lower upper ratio}.
proc search::choose_pair {currents} {
    variable step_limit
    set above {}
    set all {}
    for {set cfg 0} {$cfg < 4} {incr cfg} {
        set a [figure $currents $cfg]
        set b [figure $currents [expr {$cfg + 1}]]
        if {$a <= 0 || $b <= 0} {
            continue
        }
        set ratio [expr {max($a, $b) / min($a, $b)}]
        lappend all [list $cfg [expr {$cfg + 1}] $ratio]
        if {$ratio >= 1.0 + $step_limit} {
            lappend above [list $cfg [expr {$cfg + 1}] $ratio]
        }
    }
    if {[llength $above]} {
        return [lindex [lsort -real -index 2 $above] 0]
    }
    if {![llength $all]} {
        error "no configuration delivers current"
    }
    return [lindex [lsort -real -decreasing -index 2 $all] 0]
}

# Starting levels of the hold capacitors: the starting sample goes into ha and the probe
# into hb, and the one of the configuration with less current starts at the top of the
# sense window.
proc search::worst_holds {start probe currents} {
    variable window
    lassign $window bottom top
    if {[figure $currents $start] < [figure $currents $probe]} {
        return [list ha $top hb $bottom]
    }
    return [list ha $bottom hb $top]
}

# Judge a one-step run against the ideal one. The sequences list the configuration in
# the start, probe and decision periods. The start and the probe involve no decision and
# must match; the decision must match when the pair differs by the step limit or more.
# Returns {ok judged why}.
proc search::judge {actual ideal currents} {
    variable step_limit
    if {[llength $actual] != 3 || [llength $ideal] != 3} {
        error "a step run has three periods, not [llength $actual] and [llength $ideal]"
    }
    lassign $ideal start probe
    for {set k 0} {$k < 2} {incr k} {
        if {[lindex $actual $k] != [lindex $ideal $k]} {
            return [list 0 0 "period $k: configuration [lindex $actual $k], ideal [lindex $ideal $k]"]
        }
    }
    set a [figure $currents $start]
    set b [figure $currents $probe]
    if {max($a, $b) < (1.0 + $step_limit) * min($a, $b)} {
        return [list 1 0 "pair $start and $probe closer than the step limit, not judged"]
    }
    if {[lindex $actual 2] != [lindex $ideal 2]} {
        return [list 0 1 "decision on $start and $probe: configuration [lindex $actual 2], ideal [lindex $ideal 2]"]
    }
    return [list 1 1 "decision on $start and $probe matches the ideal search"]
}

# Write the ngspice start-up file for one run folder.
proc search::spiceinit {dir} {
    variable root
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
        puts $f "osdi [file join $kit $osdi.osdi]"
    }
    puts $f "setcs sourcepath = ( \$sourcepath '$root' )"
    close $f
}

# Start ngspice runs in their own folders, one thread each, and wait for all.
# Returns a dict name -> log text; any failed run is an error.
# Runs named in nice start at a lower priority, so that a longer run started beside
# them keeps its core, and runs named in first at a higher one where the user may raise it
# (nice only warns elsewhere).
proc search::run_all {jobs {nice {}} {first {}}} {
    variable done
    variable status
    array unset done
    array unset status
    set channels [dict create]
    dict for {name dir} $jobs {
        spiceinit $dir
        set prefix [expr {$name in $nice ? "nice -n 10 " : ($name in $first ? "nice -n -5 " : "")}]
        set channel [open "|sh -c {cd [list $dir] && exec ${prefix}ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list search::finished $name $channel]
        dict set channels $name $channel
        say "started $name"
    }
    foreach name [dict keys $jobs] {
        if {![info exists done($name)]} {
            vwait search::done($name)
        }
    }
    set logs [dict create]
    set failed {}
    dict for {name dir} $jobs {
        set log_file [file join $dir run.log]
        set text [expr {[file exists $log_file] ? [read_file $log_file] : ""}]
        dict set logs $name $text
        if {$status($name) != 0} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {, }]"
    }
    return $logs
}

proc search::finished {name channel} {
    variable done
    variable status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set status($name) 1
        say "$name failed: $message"
    } else {
        set status($name) 0
        say "finished $name"
    }
    set done($name) 1
}

proc search::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc search::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Header and leaf cells that signoff gives a command bench.
proc search::header {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    return ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# Deck for one configuration of the rectifier alone, from benches/rect_config.sp.
proc search::config_deck {cfg prf_dbm} {
    variable root
    set body [read_file [file join $root benches rect_config.sp]]
    set lines [split [string trimright $body] "\n"]
    set title [lindex $lines 0]
    set rest [join [lrange $lines 1 end] "\n"]
    regsub {\n\.end\s*$} $rest "" rest
    return "$title\n[header]$rest\n.param cfg=$cfg prf_dbm=$prf_dbm\n.end\n"
}

# Output current of every configuration at one power, run in parallel.
proc search::config_currents {prf_dbm} {
    variable configurations
    set jobs [dict create]
    foreach cfg $configurations {
        set dir [file join $::env(SIGNOFF_DIR) config$cfg]
        file mkdir $dir
        write_file [file join $dir run.sp] [config_deck $cfg $prf_dbm]
        dict set jobs config$cfg $dir
    }
    set logs [run_all $jobs [dict keys $jobs]]
    set currents [dict create]
    foreach cfg $configurations {
        set figures [parse_figures [dict get $logs config$cfg]]
        dict set currents $cfg [figure $figures iout_ua]
    }
    return $currents
}

# Configuration in each period from the ideal plant, with the measured currents.
proc search::ideal_sequence {start currents periods} {
    variable root
    variable early_end_us
    lassign [timing $start $periods] clock_us reads
    set args [list vvp -n [file join $root build rtl search_ideal] +clock_us=$clock_us]
    if {$start ne "sweep"} {
        lappend args +early_us=0.01 +early_end_us=$early_end_us
    }
    for {set k 0} {$k < $periods} {incr k} {
        lappend args +read${k}_us=[lindex $reads $k]
    }
    if {$start eq "sweep"} {
        lappend args +sweep
    } else {
        lappend args +start_cfg=$start
    }
    dict for {cfg current} $currents {
        lappend args +i$cfg=$current
    }
    lappend args +periods=$periods
    set text [exec {*}$args]
    set sequence {}
    foreach line [split $text "\n"] {
        if {[regexp {^period (\d+) cfg (\d+) busy (\d+)$} $line -> k cfg busy]} {
            lappend sequence $cfg
        }
    }
    if {[llength $sequence] != $periods} {
        error "ideal search printed [llength $sequence] of $periods periods"
    }
    return $sequence
}

# First regular clock edge and the time at which each period's configuration is read, in
# us, for both the transistor and the ideal bench. A sweep starts from reset. A climb starts
# in its warm-up period, which an early clock pulse from 10 ns to early_end_us ends, so that
# the starting sample tracks for one real window after a real falling edge. Each
# period after the first edge is read 1.5 us after its edge, once lclk (at most 0.8 us)
# has applied the configuration, so a run can stop just after its last decision.
proc search::timing {start periods} {
    variable period_us
    variable read_after_us
    variable early_end_us
    if {$start eq "sweep"} {
        set clock_us 2.0
        set reads {}
    } else {
        set clock_us [expr {$early_end_us + $period_us / 2}]
        set reads [list [expr {$clock_us - 1.0}]]
    }
    for {set k 0} {[llength $reads] < $periods} {incr k} {
        lappend reads [expr {$clock_us + $k * $period_us + $read_after_us}]
    }
    return [list $clock_us $reads]
}

# Deck for the whole circuit: start is a configuration (a climb from it) or "sweep".
proc search::whole_deck {start prf_dbm periods trim_code {holds {}}} {
    variable root
    variable period_us
    variable max_step
    variable sweep_step
    variable early_end_us
    lassign [timing $start $periods] clock_us reads
    if {$start eq "sweep"} {
        set logic [file join $root build rtl search_logic]
        set sim_args "\"$logic\""
        set start_cfg 0
        set pins ".param t_clock=${clock_us}u\n"
    } else {
        set logic [file join $root build rtl search_logic_preset]
        set sim_args "\"$logic\" \"+start_cfg=$start\""
        set start_cfg $start
        set pins ".param t_reset=1 t_search=10n t_clock=${clock_us}u early_clock=1 t_early_end=${early_end_us}u\n"
    }
    set rect_start [read_file [file join $root benches inc rect_start.inc]]
    set rect_start [string map {v(xrect. v(xdut.xrect.} $rect_start]
    set stop [expr {[lindex $reads end] + 0.1}]

    set deck "didymorect whole circuit, search from $start at $prf_dbm dBm\n"
    append deck [header]
    append deck ".include spice/didymorect.spice\n"
    append deck ".include benches/inc/rf_source.inc\n"
    append deck ".include benches/inc/match.inc\n"
    append deck ".include benches/inc/store.inc\n"
    append deck ".include benches/inc/pins.inc\n"
    append deck $rect_start\n
    append deck "xdut rf vstore vdd vss clk rst_n search busy trim0 trim1 trim2 trim3 trim4 trim_test\n"
    append deck "+ decision cfg0 cfg1 cfg2 didymorect\n"
    append deck ".model search_logic d_cosim simulation=\"ivlng\" sim_args=\[$sim_args\] delay=1e-12\n"
    append deck ".param prf_dbm=$prf_dbm start_cfg=$start_cfg trim_code=$trim_code\n"
    append deck $pins
    dict for {node volts} $holds {
        append deck ".ic v(xdut.xcore.$node)=$volts\n"
    }
    # XSPICE cuts trtol to 1 for its event timing; the analog part integrates as every
    # RF bench does, with the default of 7. KLU solves this matrix about 5% faster.
    append deck ".options xtrtol=7 klu\n"
    append deck ".control\n"
    append deck "save v(cfg0) v(cfg1) v(cfg2) v(busy) v(decision) v(xdut.sense) v(xdut.xcore.ha) v(xdut.xcore.hb)\n"
    # The sweep from reset ranks neighbours at least 20% apart and may take the coarser step.
    set step [expr {$start eq "sweep" ? $sweep_step : $max_step}]
    append deck "tran $step ${stop}u 0 $step\n"

    # held samples just before each clock edge, for the log
    for {set edge $clock_us} {$edge < $stop} {set edge [expr {$edge + $period_us}]} {
        set t [expr {$edge - 0.01}]
        foreach node {xdut.sense xdut.xcore.ha xdut.xcore.hb} {
            append deck "meas tran held_[string map {. _} $node] find v($node) at=${t}u\n"
        }
        append deck "echo \"edge ${edge} us sense \$&held_xdut_sense ha \$&held_xdut_xcore_ha hb \$&held_xdut_xcore_hb\"\n"
    }
    for {set k 0} {$k < $periods} {incr k} {
        set t [lindex $reads $k]
        foreach bit {0 1 2} {
            append deck "meas tran p${k}_cfg$bit find v(cfg$bit) at=${t}u\n"
        }
        append deck "meas tran p${k}_busy find v(busy) at=${t}u\n"
        append deck "echo \"period $k pins \$&p${k}_cfg2 \$&p${k}_cfg1 \$&p${k}_cfg0 busy \$&p${k}_busy\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Configuration in each period of a whole-circuit run, from its log.
proc search::whole_sequence {log periods vdd} {
    set sequence {}
    foreach line [split $log "\n"] {
        if {[regexp {^period (\d+) pins (\S+) (\S+) (\S+) busy (\S+)$} $line -> k v2 v1 v0 busy]} {
            if {$k != [llength $sequence]} {
                error "period $k out of order"
            }
            lappend sequence [decode_cfg $v2 $v1 $v0 $vdd]
        }
    }
    if {[llength $sequence] != $periods} {
        error "whole-circuit run printed [llength $sequence] of $periods periods"
    }
    return $sequence
}
