# logic clock through the input bridge

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests design bench.tcl]
start_benches {
    logic_clock {typical slow_cold fast_hot}
    logic_ramp {typical slow_cold fast_hot}
}

foreach corner {typical slow_cold fast_hot} {
    test clock-$corner "one logic step per lclk edge and per slow ramp, $corner" -body {
        set figures [list [bench logic_clock $corner] [bench logic_ramp $corner]]
        lmap figures $figures {
            list [figure $figures edges] [figure $figures clock_rises] [figure $figures wrong_steps]
        }
    } -result {{8 8 0} {8 8 0}}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
