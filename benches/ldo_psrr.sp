kimtiafrontend ldo_psrr: VDDH to VDD and to OUTP minus OUTN, 1 kHz to 10 GHz

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 dc {vdd} ac 1
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames

* the reference, the enable and the photodiode cathode keep their own quiet supplies
ac dec 20 1k 10G
let ldo_gain = mag(v(xch.vdd))
let channel_gain = mag(v(outp) - v(outn))
let ldo_gain_db = 20 * log10(ldo_gain)
let channel_gain_db = 20 * log10(channel_gain)
wrdata ldo_psrr.dat ldo_gain_db channel_gain_db

let ldo_max = -1
let ldo_10m = -1
let channel_max = -1
meas ac ldo_max max ldo_gain from=1e3 to=100e3
meas ac ldo_10m find ldo_gain at=10e6
meas ac channel_max max channel_gain
if ldo_max < 0 or ldo_10m < 0 or channel_max < 0
  echo "ldo_psrr: a measurement failed"
  quit 1
end
let ldo_worst_db = 20 * log10(ldo_max)
let ldo_10mhz_db = 20 * log10(ldo_10m)
let channel_worst_db = 20 * log10(channel_max)
echo "ldo_gain_max_db = $&ldo_worst_db"
echo "ldo_gain_10mhz_db = $&ldo_10mhz_db"
echo "channel_gain_max_db = $&channel_worst_db"
.endc
.end
