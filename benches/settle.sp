sensor settling of a tracking hold capacitor

.include spice/core.spice

* The default iteration limit left the operating point at slow_cold without a solution.
.option method=gear itl1=3000
.param iout=2u hold_start=0.2
.param edge=5n

* supplies and bias, enabled
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd vss en nbias pbias bias
.nodeset v(nbias)=0.16 v(pbias)={vdd-0.33}

* sensor in a search: bypass open, trim input on both as at the top level
vbypass bypass_source 0 0
rbypass bypass_source bypass 1k
xsensor vdd vss rgnd sense bypass both nbias pbias sensor

* rectifier return as a current sink with its capacitance
iload rgnd return {iout}
vreturn return 0 -1
crect rgnd vss 2p

* clock: hold until 0.5 us, track ha for 5 us, hold from 5.5 us
vclk clk_source 0 pwl(0 {vdd} 0.5u {vdd} {0.5u + edge} 0 5.5u 0 {5.5u + edge} {vdd})
rclk clk_source clk 200
vphase phase_source 0 0
rphase phase_source phase 1k
vboth both_source 0 0
rboth both_source both 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 200

* sampling core at mid trim code, no strobe
vtrim_high trim_high 0 {vdd}
xcore vdd vss sense clk phase both strobe vss vss vss vss trim_high nbias pbias decision core
cdecision decision 0 20f

* hold capacitor left by an earlier search
.ic v(xcore.ha)={hold_start}

.control
set num_threads=1
set runs = 0
set worst = 0
set drop_least = 1000
foreach current 500n 2u 150u

  * find the settled sense at this current
  echo "settled sense at $current"
  alterparam iout = $current
  reset
  op
  if v(pbias) > v(vdd) - 0.1
    echo "error: the bias did not start at $current"
    quit 1
  end
  let settled = v(sense)
  let above = settled + 0.4
  echo "  sense $&settled V"
  set settled_text = "$&settled"
  set above_text = "$&above"

  * start the capacitor 0.4 V above sense, then at vss
  foreach high 1 0
    if $high > 0
      set start = "above"
      set level = $above_text
    else
      set start = "vss"
      set level = 0
    end
    alterparam hold_start = $level
    reset
    tran 5n 5.6u

    * Read ha as the rising edge begins. The switch pedestal that follows is the same for both capacitors.
    * Each run names its own measures, because a name printed twice reads as a range.
    let ha_start_$start$current = -1
    let ha_held_$start$current = -1
    let rgnd_held_$start$current = 1
    meas tran ha_start_$start$current find v(xcore.ha) at=0
    meas tran ha_held_$start$current find v(xcore.ha) at=5.5u
    meas tran rgnd_held_$start$current find v(rgnd) at=5.5u
    let initial = ha_start_$start$current
    let tracked = ha_held_$start$current
    let drop_end = rgnd_held_$start$current
    if initial < 0 | tracked < 0 | drop_end > 0.5
      echo "error: the track from $start did not measure at $current"
      quit 1
    end

    * A failed operating point falls back to a transient one, which drops the initial condition.
    if abs(initial - $level) > 1m
      echo "error: ha started at $&initial V instead of $level V at $current"
      quit 1
    end
    let error_mv = (tracked - $settled_text) * 1000
    let drop_mv = -drop_end * 1000
    echo "  from $start: error $&error_mv mV, drop $&drop_mv mV"
    set error_$start$current = "$&error_mv"

    * keep the larger error and the smaller drop
    if abs(error_mv) > abs($worst)
      set worst = "$&error_mv"
    end
    if drop_mv < $drop_least
      set drop_least = "$&drop_mv"
    end
    let runs = $runs + 1
    set runs = "$&runs"
  end
end
if $runs < 6
  echo "error: a track run is missing"
  quit 1
end

echo "settle_above_0p5ua_mv = $error_above500n"
echo "settle_vss_0p5ua_mv = $error_vss500n"
echo "settle_above_2ua_mv = $error_above2u"
echo "settle_vss_2ua_mv = $error_vss2u"
echo "settle_above_150ua_mv = $error_above150u"
echo "settle_vss_150ua_mv = $error_vss150u"
echo "settle_error_mv = $worst"
echo "settle_drop_mv = $drop_least"
quit 0
.endc

.end
