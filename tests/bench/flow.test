# logic flow measurement tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. benches logic flow.tcl]

test drc-1 {an empty report has no violation} -body {
    route_violations ""
} -result 0

test drc-2 {each violation is counted} -body {
    route_violations "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\nviolation type: Cut spacing\n  srcs: net3\n"
} -result 2

test drc-3 {an unread report fails} -body {
    route_violations "something else entirely\n"
} -returnCodes error -result {unread DRC report}

test slack-1 {setup and hold are told apart} -body {
    slacks "Startpoint x\nslack setup 9897.9\nslack hold 0.33\n"
} -result {setup 9897.9 hold 0.33}

test slack-2 {a negative slack is kept with its sign} -body {
    dict get [slacks "slack hold -0.12\nslack setup 1.5\n"] hold
} -result -0.12

test slack-3 {a missing slack fails} -body {
    slacks "slack setup 1.0\n"
} -returnCodes error -result {no hold slack}

test slack-4 {a garbled slack fails} -body {
    slacks "slack setup INF\nslack hold 0.2\n"
} -returnCodes error -result {garbled setup slack 'INF'}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
