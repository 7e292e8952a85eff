kimtiafrontend model_tia: tia transimpedance at a mean, loaded as in the front end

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

* s2d and averaging low-pass as the load, sampler on the s2d
xs2d VDD 0 tia_out REF OUTP OUTN s2d
vref REF 0 dc {vm}
xaverage 0 vlocal tia_out avg lowpass
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames
op
let rf_drop_mv = (v(in) - v(tia_out)) * 1000
echo "rf_drop_mv = $&rf_drop_mv"
ac dec 40 1e6 20e9
wrdata model_tia.dat v(tia_out) v(in)
.endc
.end
