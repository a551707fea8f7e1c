clamp limit voltage and standby current

vst vstore 0 1.0
vss vss 0 0
xclamp vstore vss clamp

.control
set num_threads=1
dc vst 0.8 1.8 0.002
let ishunt = -i(vst)
let v_limit = 0
let i_standby = -1
meas dc v_limit when ishunt=300u
meas dc i_standby find ishunt at=1.0
echo "progress: sweep done"
if v_limit = 0 or i_standby < 0
  echo "error: a clamp measure did not run"
  quit 1
end
let i_na = i_standby*1e9
echo "clamp_v_300ua = $&v_limit"
echo "clamp_i_1v_na = $&i_na"
.endc
.end
