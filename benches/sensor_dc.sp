sensor transfer from output current to sense

.option method=gear
.param iout_dc=2u trim_on=0 bypass_on=0 step_on=0 start_on=0

* bias and sensor on separate supplies
vbias vddb 0 {vdd}
vsensor vdd 0 {vdd}
vss vss 0 0
ven enr 0 pwl(0 {vdd*(1-start_on)} 1u {vdd*(1-start_on)} 1.002u {vdd})
ren enr en 1k
xbias vddb vss en nbias pbias bias
.nodeset v(nbias)=0.16 v(pbias)={vdd-0.33}
xdut vdd vss rgnd sense bypass trim nbias pbias sensor
vtrim trim 0 {vdd*trim_on}
vbypass bypassr 0 pwl(0 {vdd*(bypass_on+start_on)} 1u {vdd*(bypass_on+start_on)} 1.002u {vdd*bypass_on})
rbypass bypassr bypass 1k

* rectifier return as a current sink with its capacitance
iload rgnd vneg {iout_dc}
istep rgnd vneg pulse(0 {0.15*iout_dc*step_on} 5u 10n 10n 1 2)
vneg vneg 0 -1
crect rgnd vss 2p

* hold capacitor while tracking
chold sense vss 1p

.control
set num_threads=1

* sweep the output current
echo "sweeping the output current from 0.3 uA to 200 uA"
let points = 0
foreach current 0.3u 0.5u 0.575u 1u 1.15u 2u 2.3u 5u 10u 20u 50u 100u 150u 172.5u 200u
  alterparam iout_dc=$current
  reset
  op
  if v(pbias) > v(vddb) - 0.1
    echo "error: the bias did not start at $current"
    quit 1
  end
  let sense_mv = v(sense) * 1000
  let vds_mv = -v(rgnd) * 1000
  let loop_na = -i(vsensor) * 1e9
  echo "  iout $current  sense $&sense_mv mV  vds $&vds_mv mV  loop $&loop_na nA"
  set sense_$current = "$&sense_mv"
  set vds_$current = "$&vds_mv"
  set loop_$current = "$&loop_na"
  let points = points + 1
end
if points < 15
  echo "error: the current sweep did not finish"
  quit 1
end

* close the bypass at 150 uA
echo "closing the bypass at 150 uA"
alterparam iout_dc=150u
alterparam bypass_on=1
reset
op
let bypass_drop_mv = -v(rgnd) * 1000
let bypass_sense_v = v(sense)
set rbypass_drop = "$&bypass_drop_mv"
set rbypass_sense = "$&bypass_sense_v"

* enter trim mode with the bypass closed and no output current
echo "trim mode with the bypass closed and no output current"
alterparam iout_dc=0
alterparam trim_on=1
reset
op
let trim_sense_v = v(sense)
set rtrim_sense = "$&trim_sense_v"

* step the current by 15% at 2 uA
echo "stepping 2 uA to 2.3 uA at 5 us"
alterparam iout_dc=2u
alterparam trim_on=0
alterparam bypass_on=0
alterparam step_on=1
reset
tran 5n 15u
let before = -1
let after = -1
let tsettle = -1
meas tran before find v(sense) at=4.9u
meas tran after find v(sense) at=14.9u
let band = abs(v(sense) - after) - 0.02 * abs(after - before)
meas tran tsettle when band=0 fall=last
if before < 0 | after < 0 | tsettle < 0
  echo "error: the step response did not measure"
  quit 1
end
let step_settle_us = tsettle * 1e6 - 5
let step_tran_mv = (after - before) * 1000
set rstep_settle = "$&step_settle_us"
set rstep_tran = "$&step_tran_mv"

* start a search from the bias off and the bypass closed
echo "enabling the bias and opening the bypass at 1 us, 2 uA"
alterparam step_on=0
alterparam start_on=1
reset
tran 5n 14u
let settled = -1
let tstart = -1
let rgnd_low = 1
meas tran settled find v(sense) at=13.9u
let startband = abs(v(sense) - settled) - 0.5m
meas tran tstart when startband=0 fall=last
meas tran rgnd_low min v(rgnd) from=1u to=14u
if settled < 0 | tstart < 0 | rgnd_low > 0.5
  echo "error: the search start did not measure"
  quit 1
end
let start_settle_us = tstart * 1e6 - 1
let start_rgnd_min_mv = rgnd_low * 1000
set rstart_settle = "$&start_settle_us"
set rstart_rgnd = "$&start_rgnd_min_mv"

* take the 15% steps from the sweep
let s05 = $sense_0.5u
let s0575 = $sense_0.575u
let s1 = $sense_1u
let s115 = $sense_1.15u
let s2 = $sense_2u
let s23 = $sense_2.3u
let s150 = $sense_150u
let s1725 = $sense_172.5u
let step_0p5ua_mv = s0575 - s05
let step_1ua_mv = s115 - s1
let step_2ua_mv = s23 - s2
let step_150ua_mv = s1725 - s150
let sense_2ua_v = s2 / 1000
let sense_150ua_v = s150 / 1000
let sense_0p5ua_v = s05 / 1000
let sense_1ua_v = s1 / 1000
let vds_2ua_mv = $vds_2u
let vds_150ua_mv = $vds_150u
let loop_current_na = $loop_2u

echo "sense_2ua_v = $&sense_2ua_v"
echo "sense_150ua_v = $&sense_150ua_v"
echo "step_2ua_mv = $&step_2ua_mv"
echo "step_150ua_mv = $&step_150ua_mv"
echo "sense_1ua_v = $&sense_1ua_v"
echo "step_1ua_mv = $&step_1ua_mv"
echo "sense_0p5ua_v = $&sense_0p5ua_v"
echo "step_0p5ua_mv = $&step_0p5ua_mv"
echo "vds_2ua_mv = $&vds_2ua_mv"
echo "vds_150ua_mv = $&vds_150ua_mv"
echo "loop_current_na = $&loop_current_na"
echo "bypass_drop_mv = $rbypass_drop"
echo "bypass_sense_v = $rbypass_sense"
echo "trim_sense_v = $rtrim_sense"
echo "step_tran_mv = $rstep_tran"
echo "step_settle_us = $rstep_settle"
echo "start_settle_us = $rstart_settle"
echo "start_rgnd_min_mv = $rstart_rgnd"
quit 0
.endc

.end
