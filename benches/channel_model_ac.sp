kimtiafrontend channel_model_ac: the compiled channel model with fitted parameters beside the channel, in ac

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

.model channel_va kimtia_channel zt0={zt0} f0={f0} q={q} fhp={fhp} stage_gain={stage_gain}
+ stage_f0={stage_f0} stage_q={stage_q} fcouple={fcouple} ftrim={ftrim} vcm={vcm}

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}

* the channel
ibias BIASSUPPLY IBIAS dc 20u
iphoto CATHODE IN dc {mean} ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the model
ibiasmodel BIASSUPPLY IBIASMODEL dc 20u
iphotomodel CATHODE INMODEL dc {mean} ac 1
cjunctionmodel INMODEL CATHODE 150f
cpadmodel INMODEL 0 100f
nmodel VDDH 0 VREF EN INMODEL IBIASMODEL OUTPMODEL OUTNMODEL channel_va
csamplepmodel OUTPMODEL 0 100f
csamplenmodel OUTNMODEL 0 100f

.control
pre_osdi build/model/channel.osdi
set wr_singlescale
set wr_vecnames
ac dec 40 100 20G
let channel = v(outp) - v(outn)
let model = v(outpmodel) - v(outnmodel)
wrdata channel_model_ac.dat channel model
.endc
.end
