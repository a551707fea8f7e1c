# search logic tests in Icarus

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build tests logic]
file mkdir $work

# Compile and run one bench; return its printed lines.
proc run_bench {name sources} {
    global root work
    set vvp [file join $work $name]
    exec iverilog -g2012 -o $vvp -s $name {*}[lmap s $sources {file join $root $s}]
    puts "logic: running $name"
    set output [exec vvp -n $vvp]
    puts $output
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\d+)$" $text -> value]} {
        error "$name missing from the bench output"
    }
    return $value
}

test reset-1 {every output is known in and after reset} -body {
    figure [run_bench reset_test {rtl/search_logic.sv tests/logic/reset_test.sv}] unknown_outputs
} -result 0

test sequence-1 {sweep, climb, reverse probe and trim mode sequences} -body {
    figure [run_bench tb_search_logic {rtl/search_logic.sv tests/logic/tb_search_logic.sv}] failures
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
