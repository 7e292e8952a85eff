kimtiafrontend channel_eye: prbs7 at 2.5 Gb/s, 40 uA peak-to-peak on a 100 uA mean

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp
.include benches/prbs7_data.inc

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 100u
xdata CATHODE IN prbs7_data
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
* KLU takes a third of the default solver's time on this run; the .noise runs keep
* the default, because KLU breaks them
option klu
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vddh) i(vddh)

* one settling period, then the judged one and two bits of latency
tran 2p 102.6n 0 5p
let vdiff = v(outp) - v(outn)
let op_offset_mv = vdiff[0] * 1000
echo "op_offset_mv = $&op_offset_mv"

let power = -v(vddh) * i(vddh)
meas tran power_avg avg power from=50.9n to=101.7n
let power_mw = power_avg * 1000
echo "power_mw = $&power_mw"

wrdata pattern.dat vdiff
.endc
.end
