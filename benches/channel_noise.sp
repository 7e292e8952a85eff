kimtiafrontend channel_noise: input-referred noise at a 200 uA mean through the ldo, against the front end on a quiet supply

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* the channel, photodiode and sampler
iphoto CATHODE IN dc 200u ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the same front end on a noiseless supply, set to the channel's own vdd below
vquiet QUIET 0 1.15
ibiasquiet BIASSUPPLY IBIASQUIET dc 20u
iphotoquiet CATHODE INQUIET dc 200u ac 1
cjunctionquiet INQUIET CATHODE 150f
cpadquiet INQUIET 0 100f
xfe QUIET 0 INQUIET IBIASQUIET OUTPQUIET OUTNQUIET frontend
csamplepquiet OUTPQUIET 0 100f
csamplenquiet OUTNQUIET 0 100f

.control
op
let regulated = v(xch.vdd)
echo "vdd_v = $&regulated"
alter vquiet dc = regulated

* mid-band transimpedance of each, with the other's source at zero
alter iphotoquiet ac = 0
ac lin 1 100e6 100e6
let zchannel = mag(v(outp) - v(outn))
set zchannel = "$&zchannel"
alter iphoto ac = 0
alter iphotoquiet ac = 1
ac lin 1 100e6 100e6
let zquiet = mag(v(outpquiet) - v(outnquiet))
set zquiet = "$&zquiet"

* each noise run leaves its integrated plot current
noise v(outp, outn) iphoto dec 20 1k 2G
let channel_ua = onoise_total / $zchannel * 1e6
set channel_ua = "$&channel_ua"
let channel_uv = onoise_total * 1e6
echo "onoise_total_uv = $&channel_uv"
echo "zt_ohm = $zchannel"

noise v(outpquiet, outnquiet) iphotoquiet dec 20 1k 2G
let quiet_ua = onoise_total / $zquiet * 1e6
set quiet_ua = "$&quiet_ua"

let ratio = $channel_ua / $quiet_ua
echo "in_rms_ua = $channel_ua"
echo "frontend_in_rms_ua = $quiet_ua"
echo "noise_ratio = $&ratio"
.endc
.end
