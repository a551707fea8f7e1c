sensor loop gain broken at rgnd

.option method=gear
.param iout_ua=2

* bias shared by three sensor copies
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

* common-gate path with rgnd driven
xforward vdd vss rforward sforward vss vss nbias pbias sensor
vforward rforward 0 dc 0 ac 1
cholda sforward vss 1p

* sensing-device path with sense driven and the rectifier load
xreturn vdd vss rreturn sreturn vss vss nbias pbias sensor
vreturn sreturn 0 dc 0.2 ac 1
ireturn rreturn vnegr {iout_ua*1u}
vnegr vnegr 0 -1
crectr rreturn vss 2p

.control
set num_threads=1

* copy the closed-loop operating point to both driven copies
echo "solving the closed-loop operating point"
op
if v(pbias) > v(vdd) - 0.1
  echo "error: the bias did not start"
  quit 1
end
let rop = v(rclosed)
let sop = v(sclosed)
echo "  rgnd $&rop V  sense $&sop V"
alter vforward dc = rop
alter vreturn dc = sop

* sweep the open-loop response
echo "running the open-loop ac sweep"
ac dec 40 10 100meg
let loop = -v(sforward) * v(rreturn)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let ugf = -1
let phase_at = -1
meas ac ugf when magnitude=0 fall=1
if ugf <= 0
  echo "error: the loop gain never crosses unity"
  quit 1
end
meas ac phase_at find phase at=ugf
let gain_dc = magnitude[0]
let phase_margin_deg = 180 + phase_at
let ugf_khz = ugf / 1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&gain_dc"
quit 0
.endc

.end
