# block budgets that no specification row holds

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

source [file join $root tests design bench.tcl]

# Start every bench at the corners its budgets need, side by side
set corners {
    stress fast_hot
    clamp {slow_cold fast_hot}
    rect_mux {slow_cold fast_hot}
    timing {typical slow_cold fast_hot}
    sensor_dc {typical slow_cold fast_hot}
    settle {typical slow_cold fast_hot}
}
start_benches $corners

test parse-1 {figures are read from the bench line} -body {
    parse clamp slow_cold "note\nclamp slow_cold: clamp_v_300ua=1.559, clamp_i_1v_na=3.7\nNot a sign-off."
} -result {clamp_v_300ua 1.559 clamp_i_1v_na 3.7}

test parse-2 {a garbled figure fails} -body {
    parse clamp slow_cold "clamp slow_cold: clamp_v_300ua=1.5.5"
} -returnCodes error -match glob -result {garbled figure*}

test parse-3 {another corner's line is not taken} -body {
    parse clamp slow_cold "clamp fast_hot: clamp_v_300ua=1.1"
} -returnCodes error -match glob -result {no figures from clamp at slow_cold*}

test budget-1 {a met budget passes and a missed one is reported} -body {
    list [budget nokey 1.2 <= 1.5] [budget nokey 1.6 <= 1.5]
} -result {pass {miss: 1.6 against <= 1.5}}

test stress-1 {lv oxides at -5 dBm at fast_hot, store held and released} -body {
    budget stress_oxide [figure [bench stress fast_hot] max_oxide_v] <= 1.5
} -result pass

test clamp-1 {clamp limit while sinking 300 uA at slow_cold} -body {
    budget clamp_limit [figure [bench clamp slow_cold] clamp_v_300ua] <= 1.4
} -result pass

test clamp-2 {clamp standby current at 1.0 V at fast_hot} -body {
    budget clamp_standby [figure [bench clamp fast_hot] clamp_i_1v_na] <= 20
} -result pass

test mux-1 {switch on-resistances at slow_cold} -body {
    set figures [bench rect_mux slow_cold]
    list [budget mux_on [figure $figures rect_mux_r_vstore] <= 400] \
        [budget mux_on [figure $figures rect_mux_r_rgnd] <= 400] \
        [budget mux_on [figure $figures rect_mux_r_cascade] <= 1000]
} -result {pass pass pass}

test mux-2 {switch off leakage at fast_hot} -body {
    budget mux_leakage [figure [bench rect_mux fast_hot] rect_mux_leak_na] <= 10
} -result pass

foreach corner {typical slow_cold fast_hot} {
    test timing-$corner "logic clock from vdd alone and no strobe with the bias off, $corner" -body {
        set figures [bench timing $corner]
        list [budget lclk_delay [figure $figures lclk_delay_ns] >= 250] \
            [budget lclk_delay [figure $figures lclk_delay_ns] <= 800] \
            [budget lclk_edges [figure $figures lclk_edges_per_clk_edge] == 1] \
            [budget strobe_off [figure $figures strobe_off_mv] < 10] \
            [budget strobe_width [figure $figures strobe_width_ns] >= 30] \
            [budget strobe_width [figure $figures strobe_width_ns] <= 200]
    } -result {pass pass pass pass pass pass}

    test sensor-$corner "sense window, steps, drop held and trim mode, $corner" -body {
        set figures [bench sensor_dc $corner]
        list [budget sense_window [figure $figures sense_2ua_v] >= 0.05] \
            [budget sense_window [figure $figures sense_150ua_v] <= 0.45] \
            [budget sense_step [figure $figures step_2ua_mv] >= 3.6] \
            [budget sense_step [figure $figures step_150ua_mv] >= 3.6] \
            [budget sense_step [figure $figures step_0p5ua_mv] >= 3.6] \
            [budget sensor_drop [figure $figures vds_2ua_mv] <= 20] \
            [budget sensor_drop [figure $figures vds_150ua_mv] <= 20] \
            [budget trim_sense [figure $figures trim_sense_v] >= 0.05] \
            [budget trim_sense [figure $figures trim_sense_v] <= 0.45]
    } -result {pass pass pass pass pass pass pass pass pass}

    test settle-$corner "tracking capacitor from 0.4 V above and from vss settled in 5 us, $corner" -body {
        set figures [bench settle $corner]
        set results {}
        foreach start {above vss} {
            foreach current {0p5ua 2ua 150ua} {
                set held [figure $figures settle_${start}_${current}_mv]
                lappend results [budget sensor_settle [expr {abs($held)}] <= 0.5]
            }
        }
        lappend results [budget sensor_settle [figure $figures settle_drop_mv] >= 5]
    } -result {pass pass pass pass pass pass pass}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
