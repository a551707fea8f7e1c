strobe and logic clock timing

.option method=gear
.param bias_on=1

* bias enabled from power-down and the timing cell on its own supply
vbias vddb 0 {vdd}
vtim vddt 0 {vdd}
vss vss 0 0
ven enr 0 pulse(0 {vdd*bias_on} 0.5u 2n 2n 100u 200u)
ren enr en 1k
xbias vddb vss en nbias pbias bias
xdut vddt vss clk nbias pbias strobe lclk timing

* 100 kHz clock with a real edge
vclk clkr 0 pulse(0 {vdd} 2u 2n 2n 5u 10u)
rclk clkr clk 1k

* comparator strobe input and logic clock tree
cstrobe strobe vss 30f
clclk lclk vss 50f

.control
set num_threads=1

* time the strobe and lclk edges in the second period
echo "running three clock periods with the bias on"
tran 1n 32u
let half = v(vddt) / 2
let clock = v(clk) - half
let pulse = v(strobe) - half
let logic = v(lclk) - half
let tclk = -1
let tclkf = -1
let tsr = -1
let tsf = -1
let tlr = -1
let tlf = -1
let iavg = 0
meas tran tclk when clock=0 rise=2
meas tran tclkf when clock=0 fall=2
meas tran tsr when pulse=0 rise=2
meas tran tsf when pulse=0 fall=2
meas tran tlr when logic=0 rise=2
meas tran tlf when logic=0 fall=2
meas tran iavg avg i(vtim) from=12u to=22u
if tclk < 0 | tclkf < 0 | tsr < 0 | tsf < 0 | tlr < 0 | tlf < 0 | iavg >= 0
  echo "error: timing measure failed"
  quit 1
end

* count logic clock edges against clock edges
let count = length(time)
let above = logic gt 0
let step = above[1,count-1] - above[0,count-2]
let lclk_edges = mean(abs(step)) * (count - 1)
let cabove = clock gt 0
let cstep = cabove[1,count-1] - cabove[0,count-2]
let clk_edges = mean(abs(cstep)) * (count - 1)
let edge_ratio = lclk_edges / clk_edges

let strobe_delay_ns = (tsr - tclk) * 1e9
let strobe_width_ns = (tsf - tsr) * 1e9
let lclk_delay_ns = (tlr - tclk) * 1e9
let lclk_fall_delay_ns = (tlf - tclkf) * 1e9
let iavg_na = -iavg * 1e9
set rstrobe_delay = "$&strobe_delay_ns"
set rstrobe_width = "$&strobe_width_ns"
set rlclk_delay = "$&lclk_delay_ns"
set rlclk_fall = "$&lclk_fall_delay_ns"
set riavg = "$&iavg_na"
set redges = "$&edge_ratio"

* check the strobe with the bias off
echo "running one clock period with the bias off"
alterparam bias_on=0
reset
tran 1n 14u
let smax = -1
meas tran smax max v(strobe) from=2u to=14u
if smax < 0
  echo "error: strobe measure failed with the bias off"
  quit 1
end
let strobe_off_mv = smax * 1000

echo "strobe_delay_ns = $rstrobe_delay"
echo "strobe_width_ns = $rstrobe_width"
echo "lclk_delay_ns = $rlclk_delay"
echo "lclk_fall_delay_ns = $rlclk_fall"
echo "lclk_edges_per_clk_edge = $redges"
echo "strobe_off_mv = $&strobe_off_mv"
echo "iavg_na = $riavg"
quit 0
.endc

.end
