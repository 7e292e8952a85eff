kimtiafrontend gmzt_replica: the replicas' gain against the string's ratio, and the stage's own gain where they balance

.include circuits/gmzt.sp
.include circuits/gmzt_bias.sp
.include circuits/gmzt_replica.sp

* vst swept in place of the rail, the ldo's regulated vdd, and vddh for the rail's headroom
vst VST 0 1.1
vdd VDD 0 1.15
vddh VDDH 0 {vdd}

* the front end's bias diode, which every mirror here copies from its gate
vbias BIASSUPPLY 0 1.15
ibias BIASSUPPLY IBIAS dc 20u
xdiode IBIAS IBIAS 0 0 sg13_lv_nmos w=20u l=2u ng=20

* string and replicas
xbias VDD 0 IBIAS vm inhi inlo taphi taplo gmzt_bias
vreplica VST VSTREPLICA 0
xreplica VSTREPLICA VDD 0 IBIAS inhi inlo repouthi repoutlo gmzt_replica

* A second pair with both inputs on vm gives the replicas' offset alone. It draws its own
* mismatch, so over the samples it has the same spread as the pair above.
vzero VST VSTZERO 0
xzero VSTZERO VDD 0 IBIAS vm vm zerohi zerolo gmzt_replica

* the stage on the same vst, driven differentially through its couplers at the front end's common mode
vinp INP 0 dc 0.7 ac 0.5
vinn INN 0 dc 0.7 ac -0.5
xgm VST 0 INP INN ztinp ztinn vm gmzt_gm
xzt VST 0 ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD 0 OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
dc vst 0.7 1.35 0.005
let input = v(inhi) - v(inlo)
let replica = v(repouthi) - v(repoutlo)
let taps = v(taphi) - v(taplo)
let error = replica - taps
let replica_gain = replica / input

* the replicas' gain at a few points of the sweep, which runs in 5 mv steps from 0.7 v
foreach point 0.9 1.0 1.1 1.2 1.25
  let index = floor(($point - 0.7) / 0.005 + 0.5)
  let gain_at = replica_gain[index]
  if gain_at > 0
    let gain_at_db = 20 * log10(gain_at)
    echo "vst $point: replica gain $&gain_at_db db"
  else
    echo "vst $point: replica gain $&gain_at, inverted or off"
  end
end

let vst_v = -1
meas dc vst_v when error=0 cross=last
if vst_v < 0
  echo "gmzt_replica: the replicas never reach the string's ratio from 0.7 to 1.35 v"
  quit 1
end

alter vst dc = $&vst_v
op
let dv = v(inhi) - v(inlo)
let dv_mv = 1000 * dv
let ratio_db = 20 * log10((v(taphi) - v(taplo)) / dv)
let replica_db = 20 * log10((v(repouthi) - v(repoutlo)) / dv)
let headroom_mv = 1000 * (v(vddh) - v(vst))
let vm_v = v(vm)
let common_v = (v(outp) + v(outn)) / 2
let stage_ma = -1000 * (i(vst) + i(vreplica) + i(vzero))
let replica_ma = 1000 * i(vreplica)
let offset_pct = 100 * (v(zerohi) - v(zerolo)) / (v(taphi) - v(taplo))
set replica_db = "$&replica_db"
echo "dv_mv = $&dv_mv"
echo "ratio_db = $&ratio_db"
echo "replica_db = $&replica_db"
echo "headroom_mv = $&headroom_mv"
echo "vm_v = $&vm_v"
echo "common_v = $&common_v"
echo "stage_ma = $&stage_ma"
echo "replica_ma = $&replica_ma"
echo "offset_pct = $&offset_pct"

ac lin 1 100Meg 100Meg
let stage_db = 20 * log10(mag(v(outp) - v(outn)))
let tracking_db = $replica_db - stage_db
echo "stage_db = $&stage_db"
echo "tracking_db = $&tracking_db"
.endc
.end
