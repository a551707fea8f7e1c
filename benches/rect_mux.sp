rect_mux on-resistance and off leakage

.param selhigh=0 va_v=0.5 vb_v=0.5
vdd vdd 0 {vdd}
vss vss 0 0
vst vstore 0 {vstore}
vrg rgnd 0 -0.04
vsel sel 0 {selhigh*vdd}
va a 0 {va_v}
vb b 0 {vb_v}

* complement from one group of the shared driver
xdrive vdd rgnd vss sel sel sel sel seln spare1 spare2 spare3 rect_drive
xmux a b vstore rgnd sel seln vss rect_mux

.control
set num_threads=1
set ra = 0
set rb = 0
set rcasc = 0
set leak = 0

* find the store voltage
op
let x = v(vstore)
set vst = "$&x"

* break: a to vstore
alterparam selhigh = 1
let x = $vst - 0.01
set vx = "$&x"
alterparam va_v = $vx
alterparam vb_v = -0.04
reset
op
let x = 0.01/abs(i(va))
set ra = "$&x"
echo "progress: break, a to vstore $ra ohm"

* break: b to rgnd
alterparam va_v = $vst
alterparam vb_v = -0.03
reset
op
let x = 0.01/abs(i(vb))
set rb = "$&x"
echo "progress: break, b to rgnd $rb ohm"

* break: cascade gate leakage, a at vstore and b at rgnd
alterparam vb_v = -0.04
reset
op
let x = abs(i(vb))
set leak = "$&x"
echo "progress: break, cascade gate leakage $leak A"

* cascade: gate resistance and break-switch leakage along the chain
alterparam selhigh = 0
let k = 1
set step = 1
while $step < 20
  let x = $step*0.05*$vst
  set vn = "$&x"
  let x = $vn + 0.005
  set vx = "$&x"
  alterparam va_v = $vx
  let x = $vn - 0.005
  set vx = "$&x"
  alterparam vb_v = $vx
  reset
  op
  let x = 0.01/abs(i(va))
  set rc = "$&x"
  let x = max($rc, $rcasc)
  set rcasc = "$&x"
  alterparam va_v = $vn
  alterparam vb_v = $vn
  reset
  op
  let x = max(max(abs(i(va)), abs(i(vb))), $leak)
  set leak = "$&x"
  echo "progress: cascade at $vn V, $rc ohm"
  let x = $step + 1
  set step = "$&x"
end

* report
let x = $ra * $rb * $rcasc
if x = 0
  echo "error: an operating point did not run"
  quit 1
end
let x = $leak*1e9
echo "rect_mux_r_vstore = $ra"

* print this name through a variable, because ngspice's echo drops the spaces around "=" after a word ending in gnd
set figure = rect_mux_r_rgnd
echo "$figure = $rb"
echo "rect_mux_r_cascade = $rcasc"
echo "rect_mux_leak_na = $&x"
.endc
.end
