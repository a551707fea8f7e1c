stress lv gate oxide at -5 dBm

.param cfg=0 prf_dbm=-5 store_r=20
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

* select lines from the configuration
vsel0 drive0 0 {cfg == 4 ? vdd : 0}
vsel1 drive1 0 {cfg == 3 ? vdd : 0}
vsel2 drive2 0 {(cfg == 2 || cfg == 4) ? vdd : 0}
vsel3 drive3 0 {(cfg == 1 || cfg == 3 || cfg == 4) ? vdd : 0}
vsel4 drive4 0 {(cfg == 2 || cfg == 4) ? vdd : 0}
vsel5 drive5 0 {cfg == 3 ? vdd : 0}
vsel6 drive6 0 {cfg == 4 ? vdd : 0}
rsel0 drive0 sel0 1k
rsel1 drive1 sel1 1k
rsel2 drive2 sel2 1k
rsel3 drive3 sel3 1k
rsel4 drive4 sel4 1k
rsel5 drive5 sel5 1k
rsel6 drive6 sel6 1k

xrect rf vstore vss vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 rectifier
xclamp vstore vss clamp

.control
set num_threads=1
set channel_all = 0
set body_all = 0
set vstore_max = 0
save available sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss vstore xrect.in10 xrect.in11 xrect.in3 xrect.in4 xrect.in5 xrect.in7 xrect.in9 xrect.n1 xrect.n11 xrect.n5 xrect.n7 xrect.out10 xrect.out2 xrect.out3 xrect.out4 xrect.out6 xrect.out8 xrect.out9 xrect.xm0.selb xrect.xm1.selb xrect.xm2.selb xrect.xm3.selb xrect.xm4.selb xrect.xm5.selb xrect.xm6.selb xrect.xu1.x xrect.xu10.x xrect.xu11.x xrect.xu12.x xrect.xu2.x xrect.xu3.x xrect.xu4.x xrect.xu5.x xrect.xu6.x xrect.xu7.x xrect.xu8.x xrect.xu9.x

* 12 and 2 stages, store held then released
foreach c 0 4
  foreach r 20 1e12
    alterparam cfg = $c
    alterparam store_r = $r
    alterparam vstore = 1.0

    * start a released store at the fast_hot clamp level, which it cannot reach in 2 us from 1.0 V
    if $r > 1e3
      alterparam vstore = 1.1
    end
    reset
    tran 50p 2u

    * judge the second microsecond only, after the start has settled
    let late = time gt 1u
    let channel = 0
    let body = 0

    * gate to source and drain, and gate to body, of every lv device
    * unit 1
    let channel = max(channel, vecmax(abs(v(vss) - v(xrect.xu1.x))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu1.x) - v(xrect.n1))*late))
    let body = max(body, vecmax(abs(v(xrect.xu1.x))*late))
    * unit 2
    let channel = max(channel, vecmax(abs(v(xrect.n1) - v(xrect.xu2.x))*late))
    let body = max(body, vecmax(abs(v(xrect.n1))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu2.x) - v(xrect.out2))*late))
    let body = max(body, vecmax(abs(v(xrect.xu2.x))*late))
    * unit 3
    let channel = max(channel, vecmax(abs(v(xrect.in3) - v(xrect.xu3.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in3))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu3.x) - v(xrect.out3))*late))
    let body = max(body, vecmax(abs(v(xrect.xu3.x))*late))
    * unit 4
    let channel = max(channel, vecmax(abs(v(xrect.in4) - v(xrect.xu4.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in4))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu4.x) - v(xrect.out4))*late))
    let body = max(body, vecmax(abs(v(xrect.xu4.x))*late))
    * unit 5
    let channel = max(channel, vecmax(abs(v(xrect.in5) - v(xrect.xu5.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in5))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu5.x) - v(xrect.n5))*late))
    let body = max(body, vecmax(abs(v(xrect.xu5.x))*late))
    * unit 6
    let channel = max(channel, vecmax(abs(v(xrect.n5) - v(xrect.xu6.x))*late))
    let body = max(body, vecmax(abs(v(xrect.n5))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu6.x) - v(xrect.out6))*late))
    let body = max(body, vecmax(abs(v(xrect.xu6.x))*late))
    * unit 7
    let channel = max(channel, vecmax(abs(v(xrect.in7) - v(xrect.xu7.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in7))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu7.x) - v(xrect.n7))*late))
    let body = max(body, vecmax(abs(v(xrect.xu7.x))*late))
    * unit 8
    let channel = max(channel, vecmax(abs(v(xrect.n7) - v(xrect.xu8.x))*late))
    let body = max(body, vecmax(abs(v(xrect.n7))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu8.x) - v(xrect.out8))*late))
    let body = max(body, vecmax(abs(v(xrect.xu8.x))*late))
    * unit 9
    let channel = max(channel, vecmax(abs(v(xrect.in9) - v(xrect.xu9.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in9))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu9.x) - v(xrect.out9))*late))
    let body = max(body, vecmax(abs(v(xrect.xu9.x))*late))
    * unit 10
    let channel = max(channel, vecmax(abs(v(xrect.in10) - v(xrect.xu10.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in10))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu10.x) - v(xrect.out10))*late))
    let body = max(body, vecmax(abs(v(xrect.xu10.x))*late))
    * unit 11
    let channel = max(channel, vecmax(abs(v(xrect.in11) - v(xrect.xu11.x))*late))
    let body = max(body, vecmax(abs(v(xrect.in11))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu11.x) - v(xrect.n11))*late))
    let body = max(body, vecmax(abs(v(xrect.xu11.x))*late))
    * unit 12
    let channel = max(channel, vecmax(abs(v(xrect.n11) - v(xrect.xu12.x))*late))
    let body = max(body, vecmax(abs(v(xrect.n11))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xu12.x) - v(vstore))*late))
    let body = max(body, vecmax(abs(v(xrect.xu12.x))*late))
    * switch 0
    let channel = max(channel, vecmax(abs(v(xrect.xm0.selb) - v(xrect.out2))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm0.selb) - v(xrect.in3))*late))
    let body = max(body, vecmax(abs(v(xrect.xm0.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel0) - v(xrect.out2))*late))
    let channel = max(channel, vecmax(abs(v(sel0) - v(xrect.in3))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm0.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel0))*late))
    let body = max(body, vecmax(abs(v(sel0))*late))
    let channel = max(channel, vecmax(abs(v(sel0) - v(xrect.xm0.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel0) - v(vdd))*late))
    * switch 1
    let channel = max(channel, vecmax(abs(v(xrect.xm1.selb) - v(xrect.out3))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm1.selb) - v(xrect.in4))*late))
    let body = max(body, vecmax(abs(v(xrect.xm1.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel1) - v(xrect.out3))*late))
    let channel = max(channel, vecmax(abs(v(sel1) - v(xrect.in4))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm1.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel1))*late))
    let body = max(body, vecmax(abs(v(sel1))*late))
    let channel = max(channel, vecmax(abs(v(sel1) - v(xrect.xm1.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel1) - v(vdd))*late))
    * switch 2
    let channel = max(channel, vecmax(abs(v(xrect.xm2.selb) - v(xrect.out4))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm2.selb) - v(xrect.in5))*late))
    let body = max(body, vecmax(abs(v(xrect.xm2.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel2) - v(xrect.out4))*late))
    let channel = max(channel, vecmax(abs(v(sel2) - v(xrect.in5))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm2.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel2))*late))
    let body = max(body, vecmax(abs(v(sel2))*late))
    let channel = max(channel, vecmax(abs(v(sel2) - v(xrect.xm2.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel2) - v(vdd))*late))
    * switch 3
    let channel = max(channel, vecmax(abs(v(xrect.xm3.selb) - v(xrect.out6))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm3.selb) - v(xrect.in7))*late))
    let body = max(body, vecmax(abs(v(xrect.xm3.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel3) - v(xrect.out6))*late))
    let channel = max(channel, vecmax(abs(v(sel3) - v(xrect.in7))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm3.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel3))*late))
    let body = max(body, vecmax(abs(v(sel3))*late))
    let channel = max(channel, vecmax(abs(v(sel3) - v(xrect.xm3.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel3) - v(vdd))*late))
    * switch 4
    let channel = max(channel, vecmax(abs(v(xrect.xm4.selb) - v(xrect.out8))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm4.selb) - v(xrect.in9))*late))
    let body = max(body, vecmax(abs(v(xrect.xm4.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel4) - v(xrect.out8))*late))
    let channel = max(channel, vecmax(abs(v(sel4) - v(xrect.in9))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm4.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel4))*late))
    let body = max(body, vecmax(abs(v(sel4))*late))
    let channel = max(channel, vecmax(abs(v(sel4) - v(xrect.xm4.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel4) - v(vdd))*late))
    * switch 5
    let channel = max(channel, vecmax(abs(v(xrect.xm5.selb) - v(xrect.out9))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm5.selb) - v(xrect.in10))*late))
    let body = max(body, vecmax(abs(v(xrect.xm5.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel5) - v(xrect.out9))*late))
    let channel = max(channel, vecmax(abs(v(sel5) - v(xrect.in10))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm5.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel5))*late))
    let body = max(body, vecmax(abs(v(sel5))*late))
    let channel = max(channel, vecmax(abs(v(sel5) - v(xrect.xm5.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel5) - v(vdd))*late))
    * switch 6
    let channel = max(channel, vecmax(abs(v(xrect.xm6.selb) - v(xrect.out10))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm6.selb) - v(xrect.in11))*late))
    let body = max(body, vecmax(abs(v(xrect.xm6.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel6) - v(xrect.out10))*late))
    let channel = max(channel, vecmax(abs(v(sel6) - v(xrect.in11))*late))
    let channel = max(channel, vecmax(abs(v(xrect.xm6.selb) - v(vstore))*late))
    let channel = max(channel, vecmax(abs(v(sel6))*late))
    let body = max(body, vecmax(abs(v(sel6))*late))
    let channel = max(channel, vecmax(abs(v(sel6) - v(xrect.xm6.selb))*late))
    let channel = max(channel, vecmax(abs(v(sel6) - v(vdd))*late))

    let x = vecmax(v(vstore)*late)
    let y = max(x, $vstore_max)
    set vstore_max = "$&y"
    let y = max(channel, $channel_all)
    set channel_all = "$&y"
    let y = max(body, $body_all)
    set body_all = "$&y"
    echo "progress: cfg $c, store resistance $r, gate to channel $&channel V, gate to body $&body V, vstore $&x V"
  end
end

* report
let x = $channel_all
if x = 0
  echo "error: no transient ran"
  quit 1
end
let x = v(available)[0]*1e6
echo "available_uw = $&x"
let x = max($channel_all, $body_all)
echo "max_oxide_v = $&x"
echo "max_gate_channel_v = $channel_all"
echo "max_gate_body_v = $body_all"
echo "vstore_peak_v = $vstore_max"
.endc
.end
