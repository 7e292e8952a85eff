kimtiafrontend gmzt_gain: the gain stage's gain at 100 MHz, its rail and its output common mode, through the channel at a 100 uA mean

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 100u ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* The couplers leave the stage's operating point the same at every mean, so one mean
* serves, and the 30 mismatch samples stay short.
.control
* KLU takes three quarters of the default solver's time on the extracted channel here
option klu
op
let vst = v(xch.vst)
let dropout_mv = (v(vddh) - vst) * 1000
let output_cm_v = (v(outp) + v(outn)) / 2
echo "vst_v = $&vst"
echo "dropout_mv = $&dropout_mv"
echo "output_cm_v = $&output_cm_v"

ac lin 1 100Meg 100Meg
let stage = mag((v(outp) - v(outn)) / (v(xch.fe_outp) - v(xch.fe_outn)))
let gain_db = 20 * log10(stage)
echo "gain_db = $&gain_db"
.endc
.end
