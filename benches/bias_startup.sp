bias start-up from power-down, from all-zero and at power-up

.option method=gear
.param ten=1u tedge=2n ramp=0

* bias under test
vbias vddb 0 pwl(0 {vdd*(1-ramp)} {ten} {vdd*(1-ramp)} {ten+tedge} {vdd})
vss vss 0 0
xdut vddb vss en nbias pbias bias

* enable with a real edge
ven enr 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren enr en 1k

* unit mirrors read at vdd/2
vload vddl 0 {vdd}
vmid mid 0 {vdd/2}
xmn dn nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
vsn mid dn 0
xmp dp pbias vddl vddl sg13_lv_pmos w=1u l=4u ng=1 m=1
vsp dp mid 0

* mirror gates of the other blocks
xln mid nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=6
xlp mid pbias vddl vddl sg13_lv_pmos w=1u l=4u ng=1 m=6
cwn nbias vss 50f
cwp pbias vss 50f

.control
set num_threads=1

* start from power-down
echo "running the start from power-down"
tran 2n 15u
let ifinal = -1
let tsettle = -1
let ton = -1
let enable = v(en) - v(vddb) / 2
meas tran ton when enable=0 rise=1
meas tran ifinal find i(vsn) at=14.9u
let band = abs(i(vsn) - ifinal) - 0.1 * abs(ifinal)
meas tran tsettle when band=0 fall=last
if ifinal <= 0 | tsettle < 0 | ton < 0
  echo "error: start-up measure failed"
  quit 1
end
let tsettle = (tsettle - ton) * 1e6
set tdown = "$&tsettle"
echo "powered-down start = $tdown us"

* read the settled currents
let iunit = -1
let ipunit = -1
let iown = 1
meas tran iunit avg i(vsn) from=14u to=15u
meas tran ipunit avg i(vsp) from=14u to=15u
meas tran iown avg i(vbias) from=14u to=15u
if iunit <= 0 | ipunit <= 0 | iown >= 0
  echo "error: bias current measure failed"
  quit 1
end
let iunit_na = iunit * 1e9
let ipunit_na = ipunit * 1e9
let iown_na = -iown * 1e9
set riunit = "$&iunit_na"
set ripunit = "$&ipunit_na"
set riown = "$&iown_na"

* start from all nodes at zero
echo "running the start from all nodes at zero"
alterparam ten=0
reset
tran 2n 15u uic
let ifinal = -1
let tsettle = -1
let ton = -1
let enable = v(en) - v(vddb) / 2
meas tran ton when enable=0 rise=1
meas tran ifinal find i(vsn) at=14.9u
let band = abs(i(vsn) - ifinal) - 0.1 * abs(ifinal)
meas tran tsettle when band=0 fall=last
if ifinal <= 0 | tsettle < 0 | ton < 0
  echo "error: start-up measure failed"
  quit 1
end
let tsettle = (tsettle - ton) * 1e6
set tzero = "$&tsettle"
echo "all-zero start = $tzero us"

* power up with en already high, timed from the end of the ramp
echo "running the power-up with en high, vdd rising in 10 us"
alterparam ten=1u
alterparam tedge=10u
alterparam ramp=1
reset
tran 2n 25u
let ifinal = -1
let tsettle = -1
meas tran ifinal find i(vsn) at=24.9u
let band = abs(i(vsn) - ifinal) - 0.1 * abs(ifinal)
meas tran tsettle when band=0 fall=last
if ifinal <= 0 | tsettle < 0
  echo "error: start-up measure failed"
  quit 1
end
let tsettle = (tsettle - 11u) * 1e6
if tsettle < 0
  let tsettle = 0
end
set tramp = "$&tsettle"
echo "power-up start = $tramp us"

* report the slowest start
let tdown = $tdown
let tzero = $tzero
let tramp = $tramp
let tstart = tdown
if tzero > tstart
  let tstart = tzero
end
if tramp > tstart
  let tstart = tramp
end
echo "start_us = $&tstart"
echo "start_down_us = $tdown"
echo "start_zero_us = $tzero"
echo "start_ramp_us = $tramp"
echo "iunit_na = $riunit"
echo "ipunit_na = $ripunit"
echo "iown_na = $riown"
quit 0
.endc

.end
