# project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set suites {tests/logic/logic.test tests/logic/clock.test tests/bench/search.test tests/bench/flow.test tests/layout/merge.test}
foreach extra [lsort [glob -nocomplain tests/design/*.test]] {
    lappend suites $extra
}

# start every tcltest suite in its own interpreter, side by side
foreach suite $suites {
    puts "tests: starting $suite"
    set channel($suite) [open "|tclsh $suite 2>@1" r]
}
puts "tests: starting python3 -m pytest tests"
set pytest [open "|python3 -m pytest -q -p no:cacheprovider tests 2>@1" r]
flush stdout

# collect the suites in order
foreach suite $suites {
    set output [read $channel($suite)]
    catch {close $channel($suite)}
    puts "tests: $suite"
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: $suite printed no totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

# trim procedure tests
set output [read $pytest]
catch {close $pytest}
puts "tests: python3 -m pytest tests"
puts $output
set pytest_pass 0
set pytest_fail 0
regexp {(\d+) passed} $output -> pytest_pass
regexp {(\d+) failed} $output -> pytest_fail
regexp {(\d+) error} $output -> pytest_error
if {[info exists pytest_error]} {
    incr pytest_fail $pytest_error
}
if {$pytest_pass + $pytest_fail == 0} {
    puts "tests: pytest ran no test"
    incr pytest_fail
}
incr passed $pytest_pass
incr failed $pytest_fail

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
