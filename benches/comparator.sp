comparator decisions, kickback, charge and offset

.param trim_code=16
.param edge=5n
.param vcommon=0.25
.param vdiff=0.001

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* hold capacitors, charged from the sources and opened before the strobe
vinp inp_source 0 {vcommon + vdiff / 2}
vinn inn_source 0 {vcommon - vdiff / 2}
vtrack track 0 pwl(0 {vdd} 80n {vdd} 85n 0)
sinp inp_source inp track 0 hold_switch
sinn inn_source inn track 0 hold_switch
.model hold_switch sw vt=0.6 vh=0.1 ron=1k roff=1e16
cinp inp 0 1p
cinn inn 0 1p

* one strobe
vstrobe strobe_source 0 pwl(0 0 100n 0 {100n + edge} {vdd} 200n {vdd} {200n + edge} 0)
rstrobe strobe_source strobe 200

* trim pins
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4 0 {vdd * floor(trim_code / 16)}

xcomparator vdd vss inp inn strobe decision intp intn comparator
xdac vdd vss intp intn trim0 trim1 trim2 trim3 trim4 trim_dac
cdecision decision 0 20f

.control
set num_threads=1

* keep every value across runs in a variable, because each run starts a new plot
set plus = none
set minus = none
let wrong = 0
let kick_worst = 0
let charge = -1

* decide at each common mode and difference
foreach common 0.05 0.25 0.45
  foreach difference 0.001 -0.001 0.0003 -0.0003
    alterparam vcommon = $common
    alterparam vdiff = $difference
    reset
    tran 0.5n 300n
    let supply = v(vdd)[0]
    let level = -1
    let high_out = -1
    let before_p = -1
    let before_n = -1
    let after_p = -1
    let after_n = -1
    let drawn = 0
    meas tran level find v(decision) at=295n
    meas tran high_out max v(xcomparator.outp) from=100n to=200n
    meas tran high_out_n max v(xcomparator.outn) from=100n to=200n
    meas tran before_p find v(inp) at=95n
    meas tran before_n find v(inn) at=95n
    meas tran after_p find v(inp) at=295n
    meas tran after_n find v(inn) at=295n
    meas tran drawn integ i(vvdd) from=95n to=295n
    if level < 0 | high_out < 0 | high_out_n < 0 | before_p < 0 | before_n < 0 | after_p < 0 | after_n < 0
      echo "error: measure failed at $common V, $difference V"
      quit 1
    end

    * check that the latch regenerated within the strobe
    if high_out < 0.8 * supply & high_out_n < 0.8 * supply
      echo "error: no regeneration at $common V, $difference V"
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
      echo "error: decision at $common V, $difference V sits at mid-rail"
      quit 1
    end
    let expected = 0
    if $difference > 0
      let expected = 1
    end
    if bit <> expected
      let wrong = wrong + 1
    end
    let kick = (after_p - after_n - before_p + before_n) * 1e6
    if abs(kick) > abs(kick_worst)
      let kick_worst = kick
    end
    echo "decision at $common V, $difference V is $&bit, kickback $&kick uV"

    * keep the 0.25 V results
    if $common = 0.25 & $difference = 0.001
      set plus = "$&bit"
      let charge = -drawn * 1e15
    end
    if $common = 0.25 & $difference = -0.001
      set minus = "$&bit"
    end
  end
end

* bisect the input difference at 0.25 V
alterparam vcommon = 0.25
set lo = -0.025
set hi = 0.025
foreach iteration 1 2 3 4 5 6 7 8 9 10 11
  let center = ($lo + $hi) / 2
  set center = "$&center"
  alterparam vdiff = $center
  reset
  tran 0.5n 300n
  let supply = v(vdd)[0]
  let level = -1
  meas tran level find v(decision) at=295n
  if level < 0
    echo "error: decision measure failed in the bisection"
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
echo "wrong_decisions = $&wrong"
echo "kickback_uv = $&kick_worst"
echo "charge_fc = $&charge"
echo "offset_mv = $&offset"
quit 0
.endc
.end
