# comparator decisions and trim levels

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

source [file join $root tests design bench.tcl]

# slowest regeneration and smallest fine range at slow_cold, largest fine step at fast_hot
start_benches {comparator {slow_cold fast_hot}}

foreach corner {slow_cold fast_hot} {
    test comparator-$corner "decisions into the pin's 1 pF, trim levels monotonic with fine and coarse ranges, $corner" -body {
        set figures [bench_log comparator $corner]
        list [budget comparator_decisions [figure $figures wrong_decisions] == 0] \
            [budget trim_levels [figure $figures monotonic] == 1] \
            [budget trim_step [figure $figures fine_step_max_mv] <= 0.4] \
            [budget trim_fine_range [figure $figures fine_range_negative_mv] >= 4.5] \
            [budget trim_fine_range [figure $figures fine_range_positive_mv] >= 4.5] \
            [budget trim_coarse_range [figure $figures coarse_range_negative_mv] >= 20] \
            [budget trim_coarse_range [figure $figures coarse_range_positive_mv] >= 20]
    } -result {pass pass pass pass pass pass pass}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
