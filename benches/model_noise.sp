kimtiafrontend model_noise: tia and sink noise at a mean, over the tia transimpedance

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode
iphoto CATHODE IN dc {mean} ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f

* tia on its local supply, as in the front end
xsupply1 VDD 0 vlocal supply_filter
xsupply2 VDD 0 vlocal supply_filter
xtia vlocal 0 IN tia_out tia

* sink at the input, its gate held at the balance point of model_sink
xsink VDD 0 IN CTRL pbias dcoc_sink
xbias VDD 0 IBIAS nbias pbias bias
vctrl CTRL 0 dc {ctrl}

* s2d and averaging low-pass as the load
xs2d VDD 0 tia_out REF OUTP OUTN s2d
vref REF 0 dc {vm}
xaverage 0 vlocal tia_out avg lowpass
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
ac lin 1 100e6 100e6
let zmid = mag(v(tia_out))
set zmid = "$&zmid"

noise v(tia_out) iphoto dec 20 1k 2G
setplot noise2
let in_rms_ua = onoise_total / $zmid * 1e6
echo "noise_zt_ohm = $zmid"
echo "noise_in_rms_ua = $&in_rms_ua"
.endc
.end
