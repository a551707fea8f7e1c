# finger merge of extracted cells

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root layout merge.tcl]

set channel [open tests/cases/merge_fingers.spice]
set fingers [read $channel]
close $channel

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^XM}
}

test merge-1 {four fingers of one device become one with m=4, a reversed finger counted on its own side} -body {
    lindex [devices [merge::netlist $fingers]] 0
} -result {XM0 a g tail vss sg13_lv_nmos w=1u l=0.5u ad=0.75p as=1.5p pd=3u ps=4.5u m=4 pre_layout=0}

test merge-2 {a device of another width or gate stays apart, without m} -body {
    lrange [devices [merge::netlist $fingers]] 1 end
} -result {{XM1 b g tail vss sg13_lv_nmos w=2u l=0.5u ad=0.5p as=0.5p pd=2u ps=2u pre_layout=0} {XM2 tail vdd vss vss sg13_lv_nmos w=1u l=0.5u ad=0p as=0p pd=0u ps=0u pre_layout=0}}

test merge-3 {capacitors and other lines pass unchanged} -body {
    set text [merge::netlist $fingers]
    list [regexp -line {^X6 b vss cap_cmim l=5u w=5u$} $text] [regexp -line {^C0 a b 0.5f$} $text] \
        [regexp -line {^\.subckt pair vdd vss a b g$} $text]
} -result {1 1 1}

test merge-8 {capacitors come out sorted by their nets, whatever order and orientation Magic gave them} -body {
    set one "X0 a g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=1u\nC0 b a 0.2f\nC1 a c 0.1f\n.ends"
    set two "X0 a g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=1u\nC0 a c 0.1f\nC1 a b 0.2f\n.ends"
    list [expr {[merge::netlist $one] eq [merge::netlist $two]}] [lrange [split [merge::netlist $one] \n] 1 2]
} -result {1 {{C0 a b 0.2f} {C1 a c 0.1f}}}

test merge-4 {a finger without an area fails} -body {
    merge::netlist "X0 a g s b sg13_lv_nmos pd=1u as=0 ps=0 w=1u l=1u"
} -returnCodes error -result {merge: X0 has no ad}

test merge-5 {a garbled number fails} -body {
    merge::netlist "X0 a g s b sg13_lv_nmos ad=1q pd=1u as=0 ps=0 w=1u l=1u"
} -returnCodes error -result {merge: '1q' is no number}

test merge-6 {a device already multiplied fails} -body {
    merge::netlist "X0 a g s b sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=1u m=2"
} -returnCodes error -result {merge: X0 is already multiplied}

test merge-7 {the command refuses a file without a subcircuit} -body {
    exec tclsh layout/merge.tcl tests/cases/trim_offsets.csv [file join [makeDirectory merge] out.spice]
} -returnCodes error -match glob -result {*holds no subcircuit*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
