didymorect supply current of the sensing path during a search
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/core.spice

* measured supply and the logic drivers' own supply
vvdd vdd 0 {vdd}
vvss vss 0 0
vlogic vdd_logic 0 {vdd}

* rectifier return: 20 uA out of rgnd with the storage of the array's first units
vreturn return 0 -0.5
ireturn rgnd return 20u
creturn rgnd 0 4p

* sensing path
xbias vdd vss bias_on nbias pbias bias
xtiming vdd vss clk nbias pbias strobe lclk timing
xsensor vdd vss rgnd sense bypass both nbias pbias sensor
xcore vdd vss sense clk phase both strobe trim0 trim1 trim2 trim3 trim4 nbias pbias decision core
cdecision decision 0 5f

* logic outputs through kit inverters: bias on and bypass open from 0.5 us, phase toggled
* at each logic clock as in a sweep
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {5u - 5n} 10u)
rclk clk_src clk 200
vbias nbias_on 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0)
vbypass nbypass 0 pwl(0 0 0.5u 0 0.505u {vdd})
vphase nphase 0 pulse({vdd} 0 12.4u 5n 5n {10u - 5n} 20u)
vboth nboth 0 {vdd}
xdrv_bias bias_on nbias_on vdd_logic vss sg13g2_inv_1
xdrv_bypass bypass nbypass vdd_logic vss sg13g2_inv_1
xdrv_phase phase nphase vdd_logic vss sg13g2_inv_1
xdrv_both both nboth vdd_logic vss sg13g2_inv_1
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

.control
save i(vvdd) v(lclk) v(strobe) v(sense)
tran 1n 42u
meas tran iavg avg i(vvdd) from=22u to=42u
meas tran sense_avg avg v(sense) from=22u to=42u
let iavg_ua = -iavg * 1e6
echo "iavg_ua = $&iavg_ua"
echo "sense_v = $&sense_avg"
.endc
.end
