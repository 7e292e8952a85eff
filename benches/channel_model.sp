kimtiafrontend channel_model: the channel's verilog-a model against the channel, supply rejection and enable

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

.model channel_va kimtia_channel

vddh VDDH 0 dc {vdd} ac 1
vddhmodel VDDHMODEL 0 dc {vdd} ac 1
vref VREF 0 {vref}
* EN is high for the operating point and the ac run, and rises at 1 us in the transient
ven EN 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}

* the channel
ibias BIASSUPPLY IBIAS dc 20u
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the model
ibiasmodel BIASSUPPLY IBIASMODEL dc 20u
iphotomodel CATHODE INMODEL dc 100u
cjunctionmodel INMODEL CATHODE 150f
cpadmodel INMODEL 0 100f
nmodel VDDHMODEL 0 VREF EN INMODEL IBIASMODEL OUTPMODEL OUTNMODEL channel_va
csamplepmodel OUTPMODEL 0 100f
csamplenmodel OUTNMODEL 0 100f

.control
set wr_singlescale
set wr_vecnames

* supply rejection
ac dec 10 1k 10G
let channel_db = 20 * log10(mag(v(outp) - v(outn)))
let model_db = 20 * log10(mag(v(outpmodel) - v(outnmodel)))
wrdata channel_model_ac.dat channel_db model_db
* a failed meas keeps its old value, so each starts from 1e30 and is checked
let worst = 0
foreach frequency 1e6 10e6 100e6 1e9
  let channel_at = 1e30
  let model_at = 1e30
  meas ac channel_at find channel_db at=$frequency
  meas ac model_at find model_db at=$frequency
  if channel_at > 1e29 or model_at > 1e29
    echo "channel_model: no gain at $frequency Hz"
    quit 1
  end
  let error = abs(model_at - channel_at)
  echo "at $frequency Hz: channel $&channel_at dB, model $&model_at dB"
  if error > worst
    let worst = error
  end
end
let channel_max = 1e30
let model_max = 1e30
meas ac channel_max max channel_db
meas ac model_max max model_db
if channel_max > 1e29 or model_max > 1e29
  echo "channel_model: no highest gain"
  quit 1
end
echo "rejection_channel_max_db = $&channel_max"
echo "rejection_model_max_db = $&model_max"
echo "rejection_error_db = $&worst"

* enable: output common mode once VDD is up, from 4 us after EN rises, and supply
* current before and after
tran 20n 60u 0 50n
let channel_cm = (v(outp) + v(outn)) / 2
let model_cm = (v(outpmodel) + v(outnmodel)) / 2
wrdata channel_model_enable.dat channel_cm model_cm
let worst = 0
foreach moment 5u 10u 20u 50u
  let channel_at = 1e30
  let model_at = 1e30
  meas tran channel_at find channel_cm at=$moment
  meas tran model_at find model_cm at=$moment
  if channel_at > 1e29 or model_at > 1e29
    echo "channel_model: no common mode at $moment"
    quit 1
  end
  let error = abs(model_at - channel_at) * 1000
  echo "at $moment: channel $&channel_at V, model $&model_at V"
  if error > worst
    let worst = error
  end
end
echo "enable_cm_error_mv = $&worst"
let channel_off = 1e30
let model_off = 1e30
let channel_on = 1e30
let model_on = 1e30
meas tran channel_off find i(vddh) at=0.5u
meas tran model_off find i(vddhmodel) at=0.5u
meas tran channel_on avg i(vddh) from=50u to=60u
meas tran model_on avg i(vddhmodel) from=50u to=60u
if channel_off > 1e29 or model_off > 1e29 or channel_on > 1e29 or model_on > 1e29
  echo "channel_model: a supply current was not measured"
  quit 1
end
let channel_off_ua = -channel_off * 1e6
let model_off_ua = -model_off * 1e6
let channel_on_ma = -channel_on * 1000
let model_on_ma = -model_on * 1000
echo "off_current_channel_ua = $&channel_off_ua"
echo "off_current_model_ua = $&model_off_ua"
echo "on_current_channel_ma = $&channel_on_ma"
echo "on_current_model_ma = $&model_on_ma"
.endc
.end
