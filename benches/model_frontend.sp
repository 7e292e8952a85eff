kimtiafrontend model_frontend: the whole front end in ac at the model mean

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc {mean} ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 20G
let zt = v(outp) - v(outn)
wrdata model_frontend.dat zt
.endc
.end
