kimtiafrontend model_ac: the compiled verilog-a model in ac, loaded as the front end

.model frontend_va kimtia_frontend zt0={zt0} f0={f0} q={q} fhp={fhp} in_density={in_density} cin={cin} vcm={vcm}

vcathode CATHODE 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc {mean} ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
nfe IN OUTP OUTN 0 frontend_va
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
pre_osdi build/model/frontend.osdi
set wr_singlescale
set wr_vecnames
ac dec 40 100 20G
let zt = v(outp) - v(outn)
wrdata model_ac.dat zt
.endc
.end
