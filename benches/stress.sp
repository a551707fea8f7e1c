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
set channel_all = 0
set body_all = 0
set oxide_all = 0
set body_open_all = 0
set vstore_max = 0
save available sel0 sel1 sel2 sel3 vdd vss vstore xrect.seln0 xrect.seln1 xrect.seln2 xrect.seln3 xrect.in10 xrect.in11 xrect.in3 xrect.in4 xrect.in5 xrect.in7 xrect.in9 xrect.n1 xrect.n11 xrect.n5 xrect.n7 xrect.out10 xrect.out2 xrect.out3 xrect.out4 xrect.out6 xrect.out8 xrect.out9 xrect.xu1.x xrect.xu10.x xrect.xu11.x xrect.xu12.x xrect.xu2.x xrect.xu3.x xrect.xu4.x xrect.xu5.x xrect.xu6.x xrect.xu7.x xrect.xu8.x xrect.xu9.x

* channel threshold above which a device counts as inverted
set vt_inverted = 0.3

* list the select drivers as gate, drain, source, body and polarity
set dev_g = ( sel0 sel0 sel1 sel1 sel2 sel2 sel3 sel3 )
set dev_d = ( xrect.seln0 xrect.seln0 xrect.seln1 xrect.seln1 xrect.seln2 xrect.seln2 xrect.seln3 xrect.seln3 )
set dev_s = ( vdd vss vdd vss vdd vss vdd vss )
set dev_b = ( vdd vss vdd vss vdd vss vdd vss )
set dev_p = ( -1 1 -1 1 -1 1 -1 1 )

* add the two diodes of each unit
set unit_in = ( vss xrect.n1 xrect.in3 xrect.in4 xrect.in5 xrect.n5 xrect.in7 xrect.n7 xrect.in9 xrect.in10 xrect.in11 xrect.n11 )
set unit_out = ( xrect.n1 xrect.out2 xrect.out3 xrect.out4 xrect.n5 xrect.out6 xrect.n7 xrect.out8 xrect.out9 xrect.out10 xrect.n11 vstore )
set unit_x = ( xrect.xu1.x xrect.xu2.x xrect.xu3.x xrect.xu4.x xrect.xu5.x xrect.xu6.x xrect.xu7.x xrect.xu8.x xrect.xu9.x xrect.xu10.x xrect.xu11.x xrect.xu12.x )
let k = 1
while k <= 12
  set in = $unit_in[$&k]
  set out = $unit_out[$&k]
  set x = $unit_x[$&k]
  set dev_g = ( $dev_g $in $x )
  set dev_d = ( $dev_d $in $x )
  set dev_s = ( $dev_s $x $out )
  set dev_b = ( $dev_b vss vss )
  set dev_p = ( $dev_p 1 1 )
  let k = k + 1
end

* add the four switches of each break
set mux_a = ( xrect.out2 xrect.out3 xrect.out4 xrect.out6 xrect.out8 xrect.out9 xrect.out10 )
set mux_b = ( xrect.in3 xrect.in4 xrect.in5 xrect.in7 xrect.in9 xrect.in10 xrect.in11 )
set mux_group = ( 0 1 2 3 2 1 0 )
let k = 1
while k <= 7
  set a = $mux_a[$&k]
  set b = $mux_b[$&k]
  set group = $mux_group[$&k]
  set sel = sel$group
  set seln = xrect.seln$group
  set dev_g = ( $dev_g $seln $sel $seln $sel )
  set dev_d = ( $dev_d $a $b $a $b )
  set dev_s = ( $dev_s $b $a vstore vss )
  set dev_b = ( $dev_b vss $a vstore vss )
  set dev_p = ( $dev_p 1 -1 -1 1 )
  let k = k + 1
end
let x = 8 + 2*12 + 4*7
set devices = "$&x"
echo "progress: $devices lv devices listed"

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
    let body_open = 0
    let k = 1
    while k <= $devices
      set g = $dev_g[$&k]
      set d = $dev_d[$&k]
      set s = $dev_s[$&k]
      set b = $dev_b[$&k]
      set p = $dev_p[$&k]
      let vgs = $p*(v($g) - v($s))
      let vgd = $p*(v($g) - v($d))
      let vgb = abs(v($g) - v($b))*late
      let not_inverted = (vgs lt $vt_inverted)*(vgd lt $vt_inverted)
      let channel = max(channel, vecmax(abs(vgs)*late))
      let channel = max(channel, vecmax(abs(vgd)*late))
      let body = max(body, vecmax(vgb))
      let body_open = max(body_open, vecmax(vgb*not_inverted))
      let k = k + 1
    end

    let x = vecmax(v(vstore)*late)
    let y = max(x, $vstore_max)
    set vstore_max = "$&y"
    let y = max(channel, $channel_all)
    set channel_all = "$&y"
    let y = max(body, $body_all)
    set body_all = "$&y"
    let oxide = max(channel, body_open)
    let y = max(oxide, $oxide_all)
    set oxide_all = "$&y"
    let y = max(body_open, $body_open_all)
    set body_open_all = "$&y"
    echo "progress: cfg $c, store resistance $r, oxide $&oxide V, gate to channel $&channel V, gate to body $&body V and $&body_open V while not inverted, vstore $&x V"
  end
end

* report
let x = $oxide_all
if x = 0
  echo "error: no transient ran"
  quit 1
end
let x = v(available)[0]*1e6
echo "available_uw = $&x"
echo "max_oxide_v = $oxide_all"
echo "max_gate_channel_v = $channel_all"
echo "max_gate_body_v = $body_all"
echo "max_gate_body_open_v = $body_open_all"
echo "vstore_peak_v = $vstore_max"
.endc
.end
