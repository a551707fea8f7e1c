didymorect logic clocked by a slow ramp through its input bridge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/search_logic.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_logic"] delay=1e-12

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock ramps of 1 us, centred 0.5 us after each clk edge as lclk is
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {2u - 5n} 4u)
rclk clk_src clk 200
vramp ramp_src 0 pulse(0 {vdd} 2u 1u 1u 1u 4u)
rramp ramp_src logic_clk 1k

xlogic vdd vss logic_clk rst_n search trim_test decision sel0 sel1 sel2 sel3 phase both bias_on bypass
+ nbypass busy cfg0 cfg1 cfg2 search_io

.include benches/inc/logic_steps.inc
.end
