comparator decisions, kickback, charge, offset and trim levels

.param trim_code=16
.param levels=1
.param edge=5n
.param vcommon=0.25
.param vdiff=0.001

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* hold capacitors, charged from the sources and opened before the strobe
vinp inp_source 0 {vcommon + vdiff / 2}
vinn inn_source 0 {vcommon - vdiff / 2}
vtrack track 0 pwl(0 {vdd} 20n {vdd} 25n 0)
sinp inp_source inp track 0 hold_switch
sinn inn_source inn track 0 hold_switch
.model hold_switch sw vt=0.6 vh=0.1 ron=1k roff=1e16
cinp inp 0 1p
cinn inn 0 1p

* one strobe of 100 ns
vstrobe strobe_source 0 pwl(0 0 30n 0 {30n + edge} {vdd} 130n {vdd} {130n + edge} 0)
rstrobe strobe_source strobe 200

* level table wanted
vlevels levels_wanted 0 {levels}

* trim pins
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4 0 {vdd * floor(trim_code / 16)}

xcomparator vdd vss inp inn strobe decision intp intn comparator
xdac vdd vss intp intn trim0 trim1 trim2 trim3 trim4 trim_dac
* the decision pin's load, as the host's
cdecision decision 0 1p

* Load the integration nodes with 2 fF between the two cells and with the wiring drawn inside a cell that
* runs as a schematic: 15 fF in the comparator and 22.5 fF in the trim DAC. The drawn cells run extracted,
* with their wiring in their netlists, wherever both are in the core, so both parts default to zero.
.param wire_comparator=0
.param wire_dac=0
xwire_intp intp vss cparasitic c=2f
xwire_intn intn vss cparasitic c=2f
xwire_comparator_intp intp vss cparasitic c={wire_comparator}
xwire_comparator_intn intn vss cparasitic c={wire_comparator}
xwire_dac_intp intp vss cparasitic c={wire_dac}
xwire_dac_intn intn vss cparasitic c={wire_dac}

* Start the decision latch in a held state, high or low. Its symmetric operating point is a valid solution and
* would leave it at mid-rail until the first strobe, which shows as crowbar current in the charge figure.
.param held_high=0
.ic v(xcomparator.held_n)={vdd * held_high}

* A decision differs from its neighbours by a few microvolts of input, so the default tolerance leaves
* visible noise on the level steps.
.option reltol=1e-4

.control
set num_threads=1

* Keep every value across runs in a shell variable, because each run starts a new plot and a vector made
* with let lives only in the plot that was current.
set plus = none
set minus = none
set wrong = 0
set kick_worst = 0
set charge = -1
set slowest = 0

* decide at each common mode and difference
foreach common 0.05 0.25 0.45
  foreach difference 0.001 -0.001 0.0003 -0.0003
    alterparam vcommon = $common
    alterparam vdiff = $difference
    alterparam trim_code = 16

    * Start from the opposite decision, so that the latch and its buffer must turn the pin's 1 pF both ways.
    * The +1 mV run at 0.25 V starts high, which keeps the pin's charge, the host's load, out of the charge figure.
    let start_low = 0
    if $difference > 0
      let start_low = 1
    end
    if $common = 0.25 & $difference = 0.001
      let start_low = 0
    end
    alterparam held_high = $&start_low
    reset
    tran 0.5n 160n
    let supply = v(vdd)[0]
    let half = 0.5 * supply
    let level = -1
    let low_p = -1
    let low_n = -1
    let before_p = -1
    let before_n = -1
    let after_p = -1
    let after_n = -1
    let drawn = 0
    meas tran level find v(decision) at=155n
    meas tran low_p min v(xcomparator.outp) from=30n to=130n
    meas tran low_n min v(xcomparator.outn) from=30n to=130n
    meas tran before_p find v(inp) at=28n
    meas tran before_n find v(inn) at=28n
    meas tran after_p find v(inp) at=155n
    meas tran after_n find v(inn) at=155n
    meas tran drawn integ i(vvdd) from=28n to=158n
    if level < -0.5 | low_p < -0.5 | low_n < -0.5 | before_p < -0.5 | before_n < -0.5 | after_p < -0.5 | after_n < -0.5
      echo "error: measure failed at $common V, $difference V"
      quit 1
    end

    * check that one precharged output fell within the strobe, and time it from the strobe's mid-edge
    if low_p > 0.2 * supply & low_n > 0.2 * supply
      echo "error: no regeneration at $common V, $difference V"
      quit 1
    end
    let fall = -1
    if low_p < low_n
      meas tran fall when v(xcomparator.outp) = $&half fall=1
    else
      meas tran fall when v(xcomparator.outn) = $&half fall=1
    end
    if fall < -0.5
      echo "error: regeneration time not found at $common V, $difference V"
      quit 1
    end
    let regeneration = (fall - 32.5e-9) * 1e9
    if regeneration > $slowest
      set slowest = "$&regeneration"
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
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let kick = (after_p - after_n - before_p + before_n) * 1e6
    if abs(kick) > abs($kick_worst)
      set kick_worst = "$&kick"
    end
    echo "decision at $common V, $difference V is $&bit after $&regeneration ns, kickback $&kick uV"

    * keep the 0.25 V results
    if $common = 0.25 & $difference = 0.001
      set plus = "$&bit"
      let drawn_fc = -drawn * 1e15
      set charge = "$&drawn_fc"
    end
    if $common = 0.25 & $difference = -0.001
      set minus = "$&bit"
    end
  end
end

* bisect the input difference at 0.25 V
alterparam vcommon = 0.25
alterparam trim_code = 16
alterparam held_high = 0
set lo = -0.025
set hi = 0.025
foreach iteration 1 2 3 4 5 6 7 8 9 10 11
  let center = ($lo + $hi) / 2
  set center = "$&center"
  alterparam vdiff = $center
  reset
  tran 0.5n 160n
  let supply = v(vdd)[0]
  let level = -1
  meas tran level find v(decision) at=155n
  if level < -0.5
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
set offset = "$&offset"

echo "decision_plus = $plus"
echo "decision_minus = $minus"
echo "wrong_decisions = $wrong"
echo "regeneration_ns = $slowest"
echo "kickback_uv = $kick_worst"
echo "charge_fc = $charge"
echo "offset_mv = $offset"

* The drawn comparator's own configuration reads the decisions alone and sets levels=0.
let wanted = v(levels_wanted)[0]
if wanted < 0.5
  quit 0
end

* Find the level of every code at the trim-mode common mode. The level is the offset that the code adds, so
* the decision is high when inp - inn + level > 0. Code 16 is searched over the whole range. Each further code
* is searched first in a narrow bracket around its neighbour's level plus the last step, then next to its
* neighbour's level, then over the whole range, so that a miss costs runs but never a wrong level. The sources
* are set by alter, so no run needs a reset, and each run reads the decision just before the strobe ends.
let supply = v(vdd)[0]
set supply = "$&supply"
set runs = 0
set anchor = 0
set last_step = 0.4
foreach code 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let bits = $code
  foreach bit 0 1 2 3 4
    let pin = (bits - 2 * floor(bits / 2)) * $supply
    alter vtrim$bit dc = $&pin
    let bits = floor(bits / 2)
  end
  if $code = 15
    set anchor = "$level_16"
    let rise = $level_17 - $level_16
    set last_step = "$&rise"
  end
  set tier = 0
  if $code = 16 | $code = 31 | $code = 0
    set tier = 1
  end
  set found = 0
  while $found = 0

    * choose the bracket in input difference and the number of halvings
    set lo = -0.045
    set hi = 0.045
    set steps = 14
    if $tier = 0
      let guess = $anchor + $last_step
      if $code < 16
        let guess = $anchor - $last_step
      end
      let edge_lo = -guess * 1e-3 - 0.00008
      let edge_hi = -guess * 1e-3 + 0.00008
      set lo = "$&edge_lo"
      set hi = "$&edge_hi"
      set steps = 5
    end
    if $tier = 1 & $code > 16 & $code < 31
      let edge_lo = -$anchor * 1e-3 - 0.0012
      let edge_hi = -$anchor * 1e-3 + 0.00005
      set lo = "$&edge_lo"
      set hi = "$&edge_hi"
      set steps = 7
    end
    if $tier = 1 & $code < 16 & $code > 0
      let edge_lo = -$anchor * 1e-3 - 0.00005
      let edge_hi = -$anchor * 1e-3 + 0.0012
      set lo = "$&edge_lo"
      set hi = "$&edge_hi"
      set steps = 7
    end
    if $tier = 1 & $code = 31
      let edge_hi = -$anchor * 1e-3
      let edge_lo = edge_hi - 0.045
      set lo = "$&edge_lo"
      set hi = "$&edge_hi"
      set steps = 10
    end
    if $tier = 1 & $code = 0
      let edge_lo = -$anchor * 1e-3
      let edge_hi = edge_lo + 0.045
      set lo = "$&edge_lo"
      set hi = "$&edge_hi"
      set steps = 10
    end

    * halve the bracket, counting the moves of each end
    set raised = 0
    set lowered = 0
    set step = 0
    while $step < $steps
      let center = ($lo + $hi) / 2
      set center = "$&center"
      let source_p = 0.28 + center / 2
      let source_n = 0.28 - center / 2
      alter vinp dc = $&source_p
      alter vinn dc = $&source_n
      tran 0.5n 130n
      let count = $runs + 1
      set runs = "$&count"
      let level = -1
      let low_p = -1
      let low_n = -1
      meas tran level find v(decision) at=128n
      meas tran low_p min v(xcomparator.outp) from=30n to=128n
      meas tran low_n min v(xcomparator.outn) from=30n to=128n
      if level < -0.5 | low_p < -0.5 | low_n < -0.5
        echo "error: measure failed at code $code"
        quit 1
      end
      if low_p > 0.2 * $supply & low_n > 0.2 * $supply
        echo "error: no regeneration at code $code"
        quit 1
      end
      if level > 0.2 * $supply & level < 0.8 * $supply
        echo "error: decision at code $code sits at mid-rail"
        quit 1
      end
      if level > 0.5 * $supply
        set hi = "$center"
        let count = $lowered + 1
        set lowered = "$&count"
      else
        set lo = "$center"
        let count = $raised + 1
        set raised = "$&count"
      end
      let count = $step + 1
      set step = "$&count"
    end

    * an end that never moved means the level lies outside the bracket
    if $raised > 0 & $lowered > 0
      set found = 1
    else
      if $tier = 2
        echo "error: the level of code $code lies beyond 45 mV"
        quit 1
      end
      echo "level of code $code outside bracket $tier, widening"
      let count = $tier + 1
      set tier = "$&count"
    end
  end
  let value = -500 * ($lo + $hi)
  if $code <> 16 & $code <> 31 & $code <> 0
    let rise = abs(value - $anchor)
    set last_step = "$&rise"
  end
  set level_{$code} = "$&value"
  set anchor = "$&value"
  echo "level of code $code is $&value mV"
end
set levels = ( $level_0 $level_1 $level_2 $level_3 $level_4 $level_5 $level_6 $level_7 $level_8 $level_9 $level_10 $level_11 $level_12 $level_13 $level_14 $level_15 $level_16 $level_17 $level_18 $level_19 $level_20 $level_21 $level_22 $level_23 $level_24 $level_25 $level_26 $level_27 $level_28 $level_29 $level_30 $level_31 )

* step figures: the fine segment runs from code 1 to code 30
set monotonic = 1
set largest = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let next = $k + 1
  let rise = $levels[$&next] - $levels[$k]
  if rise <= 0
    set monotonic = 0
  end
  if $k > 1 & $k < 31 & rise > $largest
    set largest = "$&rise"
  end
end
let fine_negative = -$level_1
let coarse_negative = -$level_0

set index = 0
foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let count = $index + 1
  set index = "$&count"
  echo "level_$k = $levels[$index]"
end
echo "fine_step_max_mv = $largest"
echo "fine_range_positive_mv = $level_30"
echo "fine_range_negative_mv = $&fine_negative"
echo "coarse_range_positive_mv = $level_31"
echo "coarse_range_negative_mv = $&coarse_negative"
echo "monotonic = $monotonic"
echo "level_runs = $runs"
quit 0
.endc
.end
