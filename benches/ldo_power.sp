kimtiafrontend ldo_power: quiescent current of the ldo and the channel's supply current when powered down

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 0
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* photodiode and sampler, with EN low
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the ldo alone with no load and EN high, its tail mirrored from the channel's bias diode
vddhalone VDDHALONE 0 {vdd}
venalone ENALONE 0 {vdd}
xalone VDDHALONE 0 VREF ENALONE IBIAS VDDALONE ldo

.control
* a transient settles the powered-down state, which an operating point can miss
tran 100n 200u 0 1u
let last = length(time) - 1
let down_ua = -i(vddh)[last] * 1e6
let down_mv = v(xch.vdd)[last] * 1000
let quiescent_ua = -i(vddhalone)[last] * 1e6
let alone_v = v(vddalone)[last]
echo "powerdown_ua = $&down_ua"
echo "powerdown_vdd_mv = $&down_mv"
echo "quiescent_ua = $&quiescent_ua"
echo "noload_vdd_v = $&alone_v"
.endc
.end
