didymorect logic clocked by the timing cell through its input bridge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/search_logic.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_logic"] delay=1e-12

* supplies, bias on
vvdd vdd 0 {vdd}
vvss vss 0 0
ven enr 0 {vdd}
ren enr en 1k
xbias vdd vss en nbias pbias bias

* 250 kHz clk, so that eight periods stay short; lclk follows each edge by under 1 us
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {2u - 5n} 4u)
rclk clk_src clk 200
xtiming vdd vss clk nbias pbias strobe logic_clk timing
cstrobe strobe vss 30f

xlogic vdd vss logic_clk rst_n search trim_test decision sel0 sel1 sel2 sel3 phase both bias_on bypass
+ nbypass busy cfg0 cfg1 cfg2 search_io

.include benches/inc/logic_steps.inc
.end
