# search bench measurement tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. .. benches search search.tcl]

# the ideal-plant tests need the compiled logic (make logic)
testConstraint logic [file exists [file join $search::root build rtl search_ideal]]
if {![testConstraint logic]} {
    error "build/rtl/search_ideal is missing: run make logic first"
}

test parse-1 {name = number lines are read} -body {
    search::parse_figures "search: progress\niout_ua = 12.5\nratio=1e-3\n"
} -result {iout_ua 12.5 ratio 0.001}

test parse-2 {a garbled number fails} -body {
    search::parse_figures "iout_ua = 12.5.3\n"
} -returnCodes error -match glob -result {garbled figure*}

test parse-3 {a missing figure fails} -body {
    search::figure [search::parse_figures "other = 1\n"] iout_ua
} -returnCodes error -match glob -result {figure 'iout_ua' missing}

test decode-1 {pins decode most significant first} -body {
    list [search::decode_cfg 0.0 1.2 1.2 1.2] [search::decode_cfg 1.2 0.0 0.0 1.2]
} -result {3 4}

test decode-2 {a pin between the rails fails} -body {
    search::decode_cfg 0.0 0.6 0.0 1.2
} -returnCodes error -match glob -result {*neither low nor high}

test decode-3 {a code beyond the last configuration fails} -body {
    search::decode_cfg 1.2 1.2 0.0 1.2
} -returnCodes error -match glob -result {*does not exist}

test best-1 {best configuration in both orders} -body {
    list [search::best {0 1.0 1 3.0 2 2.0}] [search::best {0 3.0 1 1.0 2 2.0}]
} -result {1 0}

test pair-1 {pair closest above 15 percent} -body {
    search::choose_pair {0 10.0 1 20.0 2 23.5 3 30.0 4 29.0}
} -result {1 2 1.175}

test pair-2 {the same pair with the currents mirrored} -body {
    lrange [search::choose_pair {0 29.0 1 30.0 2 23.5 3 20.0 4 10.0}] 0 1
} -result {2 3}

test pair-3 {no pair above the limit gives the widest} -body {
    lrange [search::choose_pair {0 10.0 1 11.0 2 12.0 3 12.5 4 12.0}] 0 1
} -result {0 1}

test holds-1 {the worse configuration's capacitor starts at the top, in both orders} -body {
    list [search::worst_holds 1 2 {0 1.0 1 2.0 2 3.0 3 1.0 4 1.0}] \
        [search::worst_holds 2 1 {0 1.0 1 2.0 2 3.0 3 1.0 4 1.0}]
} -result {{ha 0.45 hb 0.05} {ha 0.05 hb 0.45}}

test holds-2 {a missing current fails} -body {
    search::worst_holds 1 2 {0 1.0 1 2.0}
} -returnCodes error -match glob -result {figure '2' missing}

test judge-1 {a matching decision is judged and passes} -body {
    search::judge {2 1 0} {2 1 0} {0 30.0 1 20.0 2 10.0 3 5.0 4 1.0}
} -result {1 1 {decision on 2 and 1 matches the ideal search}}

test judge-2 {a swapped decision fails} -body {
    lrange [search::judge {2 1 3} {2 1 0} {0 30.0 1 20.0 2 10.0 3 5.0 4 1.0}] 0 1
} -result {0 1}

test judge-3 {a decision on a close pair is not judged, either way} -body {
    list [lrange [search::judge {2 1 0} {2 1 0} {0 10.0 1 10.5 2 10.0 3 5.0 4 1.0}] 0 1] \
        [lrange [search::judge {2 1 3} {2 1 0} {0 10.0 1 10.5 2 10.0 3 5.0 4 1.0}] 0 1]
} -result {{1 0} {1 0}}

test judge-4 {a wrong probe fails before any decision} -body {
    lrange [search::judge {2 3 4} {2 1 0} {0 30.0 1 20.0 2 10.0 3 5.0 4 1.0}] 0 1
} -result {0 0}

test judge-5 {a run of another length fails} -body {
    search::judge {2 2 1 0} {2 2 1 0} {0 1.0 1 1.0 2 1.0 3 1.0 4 1.0}
} -returnCodes error -match glob -result {a step run has three periods*}

test sequence-1 {whole-circuit periods are decoded in order} -body {
    search::whole_sequence "period 0 pins 0 1.2 0 busy 1.2\nperiod 1 pins 0 1.2 1.2 busy 1.2\n" 2 1.2
} -result {2 3}

test sequence-2 {a missing period fails} -body {
    search::whole_sequence "period 0 pins 0 1.2 0 busy 1.2\n" 2 1.2
} -returnCodes error -match glob -result {*printed 1 of 2 periods}

test sequence-3 {an unexpanded measure fails} -body {
    search::whole_sequence "period 0 pins \$&p0_cfg2 0 0 busy 0\n" 1 1.2
} -returnCodes error -match glob -result {garbled configuration pin*}

test timing-1 {a sweep is read 1.5 us after each clock edge} -body {
    search::timing sweep 3
} -result {2.0 {3.5 13.5 23.5}}

test timing-2 {a climb reads its start before the first edge} -body {
    search::timing 2 3
} -result {6.0 {5.0 7.5 17.5}}

test ideal-1 {ideal sweep stops before the first decrease} -constraints logic -body {
    search::ideal_sequence sweep {0 10.0 1 20.0 2 30.0 3 25.0 4 5.0} 6
} -result {0 0 1 2 3 2}

test ideal-2 {ideal climb with a reverse probe} -constraints logic -body {
    search::ideal_sequence 2 {0 1.0 1 3.0 2 4.0 3 6.0 4 1.0} 5
} -result {2 1 3 4 3}

test ideal-3 {a missing current fails} -constraints logic -body {
    search::ideal_sequence 2 {0 1.0 1 3.0} 4
} -returnCodes error -match glob -result {*missing*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
