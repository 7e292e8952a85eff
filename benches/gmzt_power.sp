kimtiafrontend gmzt_power: the gain stage with its replicas, rail and reference, driven by the front end on a supply of its own

.include circuits/frontend.sp
.include circuits/gmzt.sp

* the stage's rail from vddh and its loop and reference on the channel's regulated
* vdd, which the ldo draws from vddh, so both currents count at vddh; the front end
* and its bias diode, which the stage mirrors, on a separate source
vstageh STAGEH 0 {vdd}
vstage STAGE 0 1.15
vref VREF 0 {vref}
ven EN 0 {vdd}
vfe FESUPPLY 0 1.15
vcathode CATHODE 0 1.15
ibias FESUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe FESUPPLY 0 IN IBIAS feoutp feoutn frontend
xstage STAGEH STAGE 0 VREF EN feoutp feoutn IBIAS OUTP OUTN VST gmzt
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
op
let rail_ma = -i(vstageh) * 1000
let vdd_ma = -i(vstage) * 1000
let stage_ma = rail_ma + vdd_ma
let power = v(stageh) * stage_ma
echo "rail_ma = $&rail_ma"
echo "vdd_ma = $&vdd_ma"
let vst = v(vst)
echo "vst_v = $&vst"
echo "power_mw = $&power"
.endc
.end
