kimtiafrontend channel_model_coupling: the gain stage with its offset loop held at its operating point, the couplers' corner alone

.include circuits/frontend.sp
.include circuits/gmzt.sp

vstage VDDREG 0 1.15
vstageh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcathode CATHODE 0 1.15
ibias VDDREG IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc {mean} ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDDREG 0 IN IBIAS FEOUTP FEOUTN frontend
xstage VDDH VDDREG 0 VREF EN FEOUTP FEOUTN IBIAS OUTP OUTN VST CTRL_OTA CTRL_INJ gmzt_open
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the injection pair's gate held where the closed loop left it
vhold CTRL_INJ 0 {ctrl}

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 20G
let frontend = v(feoutp) - v(feoutn)
let channel = v(outp) - v(outn)
wrdata channel_model_coupling.dat frontend channel
.endc
.end
