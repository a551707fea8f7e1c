rect_config output current of one configuration

.param cfg=2 prf_dbm=-10
.param start_cfg={cfg}
.include benches/inc/rf_source.inc
.include benches/inc/match.inc
.include benches/inc/store.inc
.include benches/inc/rect_start.inc
.include spice/rectifier.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* available rf power in W, read by the report
vavailable available 0 {1e-3*pow(10, prf_dbm/10)}

* select groups from the configuration
vsel0 drive0 0 {cfg == 4 ? vdd : 0}
vsel1 drive1 0 {cfg == 3 ? vdd : 0}
vsel2 drive2 0 {(cfg == 2 || cfg == 4) ? vdd : 0}
vsel3 drive3 0 {(cfg == 1 || cfg == 3 || cfg == 4) ? vdd : 0}
rsel0 drive0 sel0 1k
rsel1 drive1 sel1 1k
rsel2 drive2 sel2 1k
rsel3 drive3 sel3 1k

xrect rf vstore vss vdd vss sel0 sel1 sel2 sel3 rectifier

.control
set num_threads=1
save vhost#branch vrf#branch rfsrc rf available vstore

* run from the computed start
tran 50p 3u
echo "progress: transient done"

* average over the last microsecond
let iout = vhost#branch*1e6
let pin = -v(rfsrc)*vrf#branch*1e6
let iavg = -1e9
let iearly = -1e9
let pavg = -1
let vpeak = -1
meas tran iavg avg iout from=2u to=3u
meas tran iearly avg iout from=1.5u to=2u
meas tran pavg avg pin from=2u to=3u
meas tran vpeak max v(rf) from=2u to=3u
if iavg < -1e8 or iearly < -1e8 or pavg < 0 or vpeak < 0
  echo "error: a measure did not run"
  quit 1
end

* report
let vout = mean(v(vstore))
let drift = 100*(iavg - iearly)/max(abs(iavg), 1e-3)
let eff = 100*iavg*1e-6*vout/v(available)[0]
echo "iout_ua = $&iavg"
echo "pin_uw = $&pavg"
echo "rf_peak_v = $&vpeak"
echo "drift_pct = $&drift"
echo "eff_pct = $&eff"
.endc
.end
