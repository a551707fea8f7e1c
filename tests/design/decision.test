# comparator decisions into the decision pin

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

source [file join $root tests design bench.tcl]

# read the decisions alone at the slowest corner
set out [file join build design decision slow_cold]
puts "design: signoff sim comparator at slow_cold with levels = 0"
flush stdout
set channel(comparator,slow_cold) [start_sim signoff/didymorect.toml comparator slow_cold {levels 0} $out]

test decision-slow_cold "decisions of +-1 mV at both ends of the window into the pin's 1 pF, slow_cold" -body {
    bench_wait comparator slow_cold
    set figures [read_figures [file join [run_folder $out comparator] run.log]]
    budget comparator_decisions [figure $figures wrong_decisions] == 0
} -result pass

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
