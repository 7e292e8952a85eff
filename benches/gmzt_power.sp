kimtiafrontend gmzt_power: the gain stage's cells alone on 1.15 V, driven by the front end on a supply of its own

.include circuits/frontend.sp
.include circuits/gmzt.sp

* the stage on the channel's regulated vdd; the front end and its bias diode,
* which the stage's loop mirrors, on a separate source so the stage's current is its own
vstage STAGE 0 1.15
vfe FESUPPLY 0 1.15
vcathode CATHODE 0 1.15
ibias FESUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe FESUPPLY 0 IN IBIAS feoutp feoutn frontend
xstage STAGE 0 feoutp feoutn IBIAS OUTP OUTN gmzt
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
op
let stage_ma = -i(vstage) * 1000
let power = 1.15 * stage_ma
echo "stage_ma = $&stage_ma"
echo "power_mw = $&power"
.endc
.end
