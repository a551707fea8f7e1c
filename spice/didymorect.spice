* didymorect top level

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/rectifier.spice
.include spice/core.spice
.include spice/search_logic.spice

.subckt didymorect rf vstore vdd vss clk rst_n search busy trim0 trim1 trim2 trim3 trim4 trim_test
+ decision cfg0 cfg1 cfg2

* rectifier and its limiter; breaks that always switch together share one select line
xrect rf vstore rgnd vdd vss sel0 sel1 sel2 sel3 rectifier
xclamp vstore vss clamp

* current sensor in the return
xsensor vdd vss rgnd sense bypass both nbias pbias sensor

* bias, strobe and logic clock
xbias vdd vss bias_on nbias pbias bias
xtiming vdd vss clk nbias pbias strobe lclk timing

* sample-and-hold, comparator and trim
xcore vdd vss sense clk phase both strobe trim0 trim1 trim2 trim3 trim4 nbias pbias decision core

* search logic, its bridges and the drivers into the analog blocks
xlogic vdd vss lclk rst_n search trim_test decision sel0 sel1 sel2 sel3 phase both bias_on bypass
+ nbypass busy cfg0 cfg1 cfg2 search_io

.ends didymorect
