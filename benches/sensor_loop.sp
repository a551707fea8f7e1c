sensor loop gain broken at rgnd, tracking and holding

.include spice/core.spice

* The sampling core needs more than the default iteration limit for its operating point.
.option method=gear itl1=3000
.param iout_ua=2

* bias shared by the sensor copies and the sampling core
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd nbias pbias bias
.nodeset v(nbias)=0.16 v(pbias)={vdd-0.33}

* closed loop for the operating point
xclosed vdd vss rclosed sclosed vss vss nbias pbias sensor
iclosed rclosed vnegc {iout_ua*1u}
vnegc vnegc 0 -1
crectc rclosed vss 2p
choldc sclosed vss 1p

* common-gate path with rgnd driven, tracking into one hold capacitor
xtracking vdd vss rtracking stracking vss vss nbias pbias sensor
vtracking rtracking 0 dc 0 ac 1
chold stracking vss 1p

* common-gate path while both hold capacitors hold: clk high, phase and both low, trim code 16
xholding vdd vss rholding sholding vss vss nbias pbias sensor
vholding rholding 0 dc 0 ac 1
vclk clk_source 0 {vdd}
rclk clk_source clk 200
vphase phase_source 0 0
rphase phase_source phase 1k
vboth both_source 0 0
rboth both_source both 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 200
vtrim_high trim_high 0 {vdd}
xcore vdd vss sholding clk phase both strobe vss vss vss vss trim_high nbias pbias decision core
cdecision decision 0 1p

* sensing-device path with sense driven and the rectifier load
xreturn vdd vss rreturn sreturn vss vss nbias pbias sensor
vreturn sreturn 0 dc 0.2 ac 1
ireturn rreturn vnegr {iout_ua*1u}
vnegr vnegr 0 -1
crectr rreturn vss 2p

.control
set num_threads=1

* copy the closed-loop operating point to the driven copies
echo "solving the closed-loop operating point"
op
if v(pbias) > v(vdd) - 0.1
  echo "error: the bias did not start"
  quit 1
end
let rop = v(rclosed)
let sop = v(sclosed)
echo "  rgnd $&rop V  sense $&sop V"
set rop = "$&rop"
set sop = "$&sop"
alter vtracking dc = $rop
alter vholding dc = $rop
alter vreturn dc = $sop

* The driven copies carry a gain of hundreds from rgnd to sense, and an operating point
* that falls back to a transient one leaves them far off. Check that they match.
op
let tracking_off_mv = 1000 * abs(v(stracking) - $sop)
let holding_off_mv = 1000 * abs(v(sholding) - $sop)
let return_off_mv = 1000 * abs(v(rreturn) - $rop)
echo "  off the closed loop: tracking $&tracking_off_mv mV, holding $&holding_off_mv mV, return $&return_off_mv mV"
if tracking_off_mv > 5 | holding_off_mv > 5 | return_off_mv > 0.1
  echo "error: a driven copy is off the closed-loop operating point"
  quit 1
end

* sweep the open-loop response
echo "running the open-loop ac sweep"
ac dec 40 10 100meg

* tracking state, then holding state
foreach state tracking holding
  let loop = -v(s$state) * v(rreturn)
  let magnitude = db(loop)
  let phase = 180 / pi * cph(loop)
  let ugf = -1
  let phase_at = -1
  meas ac ugf when magnitude=0 fall=1
  if ugf <= 0
    echo "error: the $state loop gain never crosses unity"
    quit 1
  end
  meas ac phase_at find phase at=ugf
  let gain_dc = magnitude[0]
  let margin = 180 + phase_at
  let ugf_khz = ugf / 1000
  set margin_$state = "$&margin"
  set ugf_$state = "$&ugf_khz"
  set gain_$state = "$&gain_dc"
end
echo "phase_margin_deg = $margin_tracking"
echo "ugf_khz = $ugf_tracking"
echo "dc_gain_db = $gain_tracking"
echo "phase_margin_holding_deg = $margin_holding"
echo "ugf_holding_khz = $ugf_holding"
echo "dc_gain_holding_db = $gain_holding"
quit 0
.endc

.end
