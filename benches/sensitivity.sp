sensitivity output current at -13 dBm

.param cfg=1 prf_dbm=-13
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
xclamp vstore vss clamp

.control
set num_threads=1
set best = -1e9
save vhost#branch available

* the two best configurations at this power
foreach c 2 3
  alterparam cfg = $c
  reset
  tran 50p 3u
  let iout = vhost#branch*1e6
  let iavg = -1e9
  meas tran iavg avg iout from=2u to=3u
  if iavg < -1e8
    echo "error: output current of cfg $c did not measure"
    quit 1
  end
  echo "progress: cfg $c delivers $&iavg uA"
  echo "iout_cfg$c = $&iavg"
  let x = max(iavg, $best)
  set best = "$&x"
end

* report
let x = v(available)[0]*1e6
echo "available_uw = $&x"
echo "iout_ua = $best"
.endc
.end
