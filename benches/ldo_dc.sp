kimtiafrontend ldo_dc: regulated supply with the front end as the load

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
dc iphoto 0 200u 100u
let vdd_v = v(xch.vdd)
let supply_ma = -i(vddh) * 1000
print vdd_v supply_ma
let lowest = vecmin(vdd_v)
let highest = vecmax(vdd_v)
echo "vdd_v = $&lowest"
echo "vdd_v = $&highest"
.endc
.end
