comparator decisions and offset by bisection

.param trim_code=16
.param edge=5n

* supplies and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss en nbias pbias bias

* inputs behind the hold capacitors' source resistance
vinp inp_source 0 0.25
vinn inn_source 0 0.25
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp 0 1p
cinn inn 0 1p

* two strobes, the first one sets the output latch from its start-up state
vstrobe strobe_source 0 pulse(0 {vdd} 100n {edge} {edge} 100n 300n)
rstrobe strobe_source strobe 200

* trim pins
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4 0 {vdd * floor(trim_code / 16)}

xcomparator vdd vss inp inn strobe pbias decision intp intn comparator
xdac vdd vss intp intn trim0 trim1 trim2 trim3 trim4 trim_dac
cdecision decision 0 20f

.control
set num_threads=1

* keep every value across runs in a variable, because each run starts a new plot
set common = 0.25
set plus = none
set minus = none

* check the decisions at +1 mV and -1 mV
foreach difference 0.001 -0.001
  alter vinp dc = $common + $difference / 2
  alter vinn dc = $common - $difference / 2
  tran 1n 600n
  let supply = v(vdd)[0]
  let level = -1
  meas tran level find v(decision) at=590n
  if level < 0
    echo "error: decision measure failed"
    quit 1
  end

  * check that the second strobe set or reset the output latch
  let set_low = -1
  let reset_low = -1
  meas tran set_low min v(xcomparator.set_n) from=400n to=580n
  meas tran reset_low min v(xcomparator.reset_n) from=400n to=580n
  if set_low < 0 | reset_low < 0
    echo "error: latch input measure failed"
    quit 1
  end
  if set_low > 0.5 * supply & reset_low > 0.5 * supply
    echo "error: no decision at $difference V, the latch kept its old state"
    quit 1
  end
  let bit = -1
  if level > 0.8 * supply
    let bit = 1
  end
  if level < 0.2 * supply
    let bit = 0
  end
  if bit < 0
    echo "error: decision at $difference V sits at mid-rail"
    quit 1
  end
  echo "decision at $difference V is $&bit"
  if $difference > 0
    set plus = "$&bit"
  else
    set minus = "$&bit"
  end
end

* bisect the input difference, read after the second strobe
set lo = -0.025
set hi = 0.025
foreach iteration 1 2 3 4 5 6 7 8 9 10 11
  let center = ($lo + $hi) / 2
  set center = "$&center"
  alter vinp dc = $common + $center / 2
  alter vinn dc = $common - $center / 2
  tran 1n 600n
  let supply = v(vdd)[0]
  let level = -1
  meas tran level find v(decision) at=590n
  if level < 0
    echo "error: decision measure failed in the bisection"
    quit 1
  end
  let set_low = -1
  let reset_low = -1
  meas tran set_low min v(xcomparator.set_n) from=400n to=580n
  meas tran reset_low min v(xcomparator.reset_n) from=400n to=580n
  if set_low < 0 | reset_low < 0
    echo "error: latch input measure failed in the bisection"
    quit 1
  end
  if set_low > 0.5 * supply & reset_low > 0.5 * supply
    echo "error: no decision at $center V, the latch kept its old state"
    quit 1
  end
  if level > 0.5 * supply
    set hi = "$center"
  else
    set lo = "$center"
  end
end
let offset = -500 * ($lo + $hi)
if abs(offset) > 24
  echo "error: the offset lies beyond 24 mV"
  quit 1
end
echo "decision_plus = $plus"
echo "decision_minus = $minus"
echo "offset_mv = $&offset"
quit 0
.endc
.end
