* search logic and its bridges

.subckt search_io vdd vss lclk rst_n search trim_test decision
+ sel0 sel1 sel2 sel3 phase both bias_on bypass nbypass busy cfg0 cfg1 cfg2

* Read every input through one threshold at half the supply. A band between two
* thresholds reads as x, and Icarus takes both 0 to x and x to 1 as rising edges, which
* clocked the logic twice on every lclk rise.
abridge_in [lclk rst_n search trim_test decision] [d_clk d_rst_n d_search d_trim_test d_decision] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10

* logic; the deck gives the model search_logic, which binds the compiled RTL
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

.ends search_io
