hold droop with the strobed comparator attached

.include spice/core.spice
.param vsense=0.05

.param edge=5n

* supplies and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss en nbias pbias bias

* sense node behind the sensor's output resistance
vsense sense_source 0 {vsense}
rsense sense_source sense 20k

* clock, phase and strobe with real edges
vclk clk_source 0 pulse(0 {vdd} 5u {edge} {edge} {5u - edge} 10u)
rclk clk_source clk 200
vphase phase_source 0 pwl(0 0 15.4u 0 {15.4u + edge} {vdd})
rphase phase_source phase 1k
vboth both_source 0 0
rboth both_source both 1k
vstrobe strobe_source 0 pulse(0 {vdd} 5.05u 2n 2n 100n 10u)
rstrobe strobe_source strobe 200

* trim pins at mid code
vtrim_high trim_high 0 {vdd}
xcore vdd vss sense clk phase both strobe vss vss vss vss trim_high nbias pbias decision core
cdecision decision 0 20f

.control
set num_threads=1
let worst = 0
let runs = 0
foreach level 0.05 0.45

  * hold ha near one end of the sense range
  * Read ha just before the strobes at 15.05 and 35.05 us, so that both readings follow a strobe by 10 us and the kickback of the input pair cancels.
  echo "holding at $level V"
  alterparam vsense = $level
  reset
  tran 2n 35.1u
  let start = -1
  let stop = -1
  meas tran start find v(xcore.ha) at=15.04u
  meas tran stop find v(xcore.ha) at=35.04u
  if start < 0 | stop < 0
    echo "error: hold measure failed at $level V"
    quit 1
  end
  let droop = (stop - start) * 1000
  echo "droop at $level V = $&droop mV"

  * keep the larger magnitude
  if abs(droop) > abs(worst)
    let worst = droop
  end
  let runs = runs + 1
end
if runs < 2
  echo "error: a hold run is missing"
  quit 1
end
echo "droop_mv = $&worst"
quit 0
.endc
.end
