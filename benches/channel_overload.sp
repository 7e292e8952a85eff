kimtiafrontend channel_overload: prbs7 at 2.5 Gb/s at full extinction, 0 to 400 uA on a 200 uA mean, through the channel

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
iphoto CATHODE IN dc 200u
fdata CATHODE IN vdata 10
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the 40 uA pattern, sensed in a loop of its own and copied ten times into IN by fdata
xdata CATHODE DATA prbs7_data
vdata DATA CATHODE 0

.control
option klu
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

tran 2p 102.6n 0 5p
let vdiff = v(outp) - v(outn)
wrdata swing_400u vdiff
.endc
.end
