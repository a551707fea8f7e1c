# reading and judging bench figures

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests design figures.tcl]

set log tests/cases/bench_run.log

test read-1 {a figure is read, the last line of a name winning} -body {
    figure [read_figures $log] start_us
} -result 3.75

test read-2 {ngspice's own lines with an equals sign are not figures} -body {
    dict keys [read_figures $log]
} -result {start_us droop_mv strobe_width_ns monotonic}

test read-3 {a garbled figure fails} -body {
    figure [read_figures $log] strobe_width_ns
} -returnCodes error -result {garbled figure strobe_width_ns=nan}

test read-4 {a missing figure fails} -body {
    figure [read_figures $log] phase_margin_deg
} -returnCodes error -result {figure phase_margin_deg missing}

test read-5 {a missing log fails} -body {
    read_figures tests/cases/no_such_run.log
} -returnCodes error -result {no log tests/cases/no_such_run.log}

test read-6 {a log without figures fails} -body {
    read_figures tests/cases/trim_offsets.csv
} -returnCodes error -match glob -result {no figures in *}

test judge-1 {upper and lower bounds in both orders} -body {
    list [judge 3.75 <= 5] [judge 5 <= 3.75] [judge 45.1 >= 45] [judge 44.9 >= 45]
} -result {met missed met missed}

test judge-2 {a magnitude bound catches both signs} -body {
    list [judge -0.61 abs<= 0.5] [judge 0.61 abs<= 0.5] [judge -0.3 abs<= 0.5] [judge -0.3 <= 0.5]
} -result {missed missed met met}

test judge-3 {an equality and an unknown operator} -body {
    list [judge 1 == 1] [judge 2 == 1] [catch {judge 1 =< 2}]
} -result {met missed 1}

cleanupTests
