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
xreplica VST VDD 0 IBIAS inhi inlo repouthi repoutlo gmzt_replica

* the stage on the same vst, driven differentially through its couplers at the front end's common mode
vinp INP 0 dc 0.7 ac 0.5
vinn INN 0 dc 0.7 ac -0.5
xgm VST 0 INP INN ztinp ztinn vm gmzt_gm
xzt VST 0 ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD 0 OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
dc vst 0.85 1.3 0.005
let input = v(inhi) - v(inlo)
let replica = v(repouthi) - v(repoutlo)
let taps = v(taphi) - v(taplo)
let error = replica - taps
let replica_sweep_db = 20 * log10(replica / input)

* the replicas' gain on the way, a few points of the sweep
foreach point 0.9 1.0 1.1 1.2 1.25
  let gain_at = -1e3
  meas dc gain_at find replica_sweep_db at=$point
  echo "vst $point: replica_db $&gain_at"
end

let balance = -1
meas dc balance when error=0 cross=1
if balance < 0
  echo "gmzt_replica: the replicas never reach the string's ratio from 0.85 to 1.3 v"
  quit 1
end

alter vst dc = $&balance
op
let dv = v(inhi) - v(inlo)
let dv_mv = 1000 * dv
let ratio_db = 20 * log10((v(taphi) - v(taplo)) / dv)
let replica_db = 20 * log10((v(repouthi) - v(repoutlo)) / dv)
let vst_v = v(vst)
let headroom_mv = 1000 * (v(vddh) - v(vst))
let vm_v = v(vm)
let common_v = (v(outp) + v(outn)) / 2
let stage_ma = -1000 * i(vst)
set replica_db = "$&replica_db"
echo "dv_mv = $&dv_mv"
echo "ratio_db = $&ratio_db"
echo "replica_db = $&replica_db"
echo "vst_v = $&vst_v"
echo "headroom_mv = $&headroom_mv"
echo "vm_v = $&vm_v"
echo "common_v = $&common_v"
echo "stage_ma = $&stage_ma"

ac lin 1 100Meg 100Meg
let stage_db = 20 * log10(mag(v(outp) - v(outn)))
let tracking_db = $replica_db - stage_db
echo "stage_db = $&stage_db"
echo "tracking_db = $&tracking_db"
.endc
.end
