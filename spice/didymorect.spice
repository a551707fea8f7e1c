* didymorect top level

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/rectifier.spice
.include spice/core.spice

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

* search logic inputs
abridge_in [lclk rst_n search trim_test decision] [d_clk d_rst_n d_search d_trim_test d_decision] logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-10 fall_delay=1e-10

* search logic; the model search_logic binds the compiled RTL (spice/search_logic.spice)
alogic [d_clk d_rst_n d_search d_trim_test d_decision]
+ [d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_phase d_both d_bias_on d_bypass d_busy d_cfg2 d_cfg1 d_cfg0]
+ search_logic

* The bridge inverts each output that drives an analog block, so that the kit inverter
* behind it restores the polarity and gives the block real edges and drive. sel4, sel5
* and sel6 equal sel2, sel1 and sel0 in every configuration and are left unconnected.
abridge_out [~d_sel0 ~d_sel1 ~d_sel2 ~d_sel3 ~d_phase ~d_both ~d_bias_on ~d_bypass]
+ [nsel0 nsel1 nsel2 nsel3 nphase nboth nbias_on nbypass]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=2e-10 t_fall=2e-10

* drivers into the analog blocks
xdrv_sel0 sel0 nsel0 vdd vss sg13g2_inv_1
xdrv_sel1 sel1 nsel1 vdd vss sg13g2_inv_1
xdrv_sel2 sel2 nsel2 vdd vss sg13g2_inv_1
xdrv_sel3 sel3 nsel3 vdd vss sg13g2_inv_1
xdrv_phase phase nphase vdd vss sg13g2_inv_1
xdrv_both both nboth vdd vss sg13g2_inv_1
xdrv_bias bias_on nbias_on vdd vss sg13g2_inv_1
xdrv_bypass bypass nbypass vdd vss sg13g2_inv_1

* status pins, driven as the logic's own output cells would drive them
abridge_pins [d_busy d_cfg0 d_cfg1 d_cfg2] [busy cfg0 cfg1 cfg2] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1e-9 t_fall=1e-9

.ends didymorect
