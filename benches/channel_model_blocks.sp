kimtiafrontend channel_model_blocks: the front end and the gain stage on the regulated vdd, each block's response at its own ports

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
xstage VDDH VDDREG 0 VREF EN FEOUTP FEOUTN IBIAS OUTP OUTN VST gmzt
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames
op
let ctrl = v(xstage.ctrl)
let common = (v(outp) + v(outn)) / 2
echo "ctrl_v = $&ctrl"
echo "vcm_v = $&common"

ac dec 40 100 20G
let frontend = v(feoutp) - v(feoutn)
let channel = v(outp) - v(outn)
wrdata channel_model_blocks.dat frontend channel
.endc
.end
