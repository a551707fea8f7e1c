# block benches at the crossed corners

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests design bench.tcl]

set config signoff/crossed.toml
set corners {slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow}

# bench, extra point, and the checks on its figures: figure, operator, limit, source of the limit
set checks {
    bias_startup {} {
        start_us <= 5 row
    }
    timing {} {
        lclk_delay_ns >= 250 plan lclk_delay_ns <= 800 plan lclk_edges_per_clk_edge == 1 plan
        strobe_off_mv < 10 plan strobe_width_ns >= 30 plan strobe_width_ns <= 200 plan
    }
    logic_clock {} {
        wrong_steps == 0 plan
    }
    sensor_dc {} {
        sense_2ua_v >= 0.05 plan sense_150ua_v <= 0.45 plan step_2ua_mv >= 3.6 plan
        step_150ua_mv >= 3.6 plan step_0p5ua_mv >= 3.6 plan vds_2ua_mv <= 20 plan vds_150ua_mv <= 20 plan
    }
    sensor_loop {iout_ua 2} {
        phase_margin_deg >= 45 row phase_margin_holding_deg >= 45 row
    }
    sensor_loop {iout_ua 150} {
        phase_margin_deg >= 45 row phase_margin_holding_deg >= 45 row
    }
    settle {} {
        settle_above_0p5ua_mv abs<= 0.5 plan settle_vss_0p5ua_mv abs<= 0.5 plan
        settle_above_2ua_mv abs<= 0.5 plan settle_vss_2ua_mv abs<= 0.5 plan
        settle_above_150ua_mv abs<= 0.5 plan settle_vss_150ua_mv abs<= 0.5 plan
    }
    rect_mux {} {
        rect_mux_r_vstore <= 400 plan rect_mux_r_rgnd <= 400 plan rect_mux_r_cascade <= 1000 plan
        rect_mux_leak_na <= 10 plan
    }
    clamp {} {
        clamp_v_300ua <= 1.4 plan clamp_i_1v_na <= 20 plan
    }
    hold {temp 70} {
        droop_mv abs<= 0.5 row
    }
    comparator {} {
        wrong_decisions == 0 plan monotonic == 1 plan fine_step_max_mv <= 0.4 plan
        fine_range_negative_mv >= 4.5 plan fine_range_positive_mv >= 4.5 plan
        coarse_range_negative_mv >= 20 plan coarse_range_positive_mv >= 20 plan
    }
    sensitivity {prf_dbm -13} {
        iout_ua >= 1 row
    }
}

# Output folder of one bench at one corner and point.
proc out_folder {bench corner point} {
    return [file join build crossed runs $bench [join [list $corner {*}$point] _]]
}

# Start every point of a bench at every corner, side by side.
proc start {bench points} {
    global config corners channel
    foreach point $points {
        foreach corner $corners {
            set channel($bench,$corner,$point) [start_sim $config $bench $corner $point [out_folder $bench $corner $point]]
        }
    }
    puts "crossed: $bench at [join $corners {, }]"
}

# Take the benches named on the command line, or every bench.
set points [dict create]
foreach {bench point list} $checks {
    if {$argc == 0 || $bench in $argv} {
        dict lappend points $bench $point
    }
}
foreach name $argv {
    if {![dict exists $points $name]} {
        puts "crossed: no bench $name"
        exit 1
    }
}
dict for {bench list} $points {
    start $bench $list
}
flush stdout

# Collect every figure and judge it.
set failed 0
set misses 0
set table "| bench | corner | figure | value | limit | from | verdict |\n|---|---|---|---|---|---|---|\n"
dict for {bench list} $points {
    foreach point $list {
        foreach corner $corners {
            set output [read $channel($bench,$corner,$point)]
            if {[catch {close $channel($bench,$corner,$point)} message]} {
                puts "crossed: $bench at $corner $point failed: $message\n$output"
                incr failed
            }
        }
    }
    puts "crossed: $bench done"
    foreach {name point tests} $checks {
        if {$name ne $bench} {
            continue
        }
        foreach corner $corners {
            set folder [join [list $corner {*}$point] _]
            if {[catch {read_figures [file join [run_folder [out_folder $bench $corner $point] $bench] run.log]} figures]} {
                puts "crossed: $bench at $folder: $figures"
                incr failed
                continue
            }
            foreach {figure op limit source} $tests {
                if {[catch {figure $figures $figure} value]} {
                    puts "crossed: $bench at $folder: $value"
                    incr failed
                    continue
                }
                set verdict [judge $value $op $limit]
                if {$verdict ne "met"} {
                    incr misses
                }
                puts [format "crossed: %-13s %-26s %-26s %12s %s %s (%s): %s" $bench $folder $figure $value $op $limit $source $verdict]
                append table "| $bench | $folder | $figure | $value | $op $limit | $source | $verdict |\n"
            }
        }
    }
}

file mkdir build/crossed
set handle [open build/crossed/figures.md w]
puts -nonewline $handle $table
close $handle
puts "crossed: figures in build/crossed/figures.md, $misses missed, $failed could not be read"
exit [expr {$failed > 0}]
