kimtiafrontend wander: prbs31 through the compiled model, 40 uA peak-to-peak on a 100 uA mean

.model frontend_va kimtia_frontend zt0={zt0} f0={f0} q={q} fhp={fhp} in_density={in_density} cin={cin} vcm={vcm}

* the pattern is read point by point, because a pwl source of this length is searched from its start at every time step
.model pattern filesource (file="prbs31_source.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

vcathode CATHODE 0 1.2

* photodiode, mean and pattern in uA
iphoto CATHODE IN dc {mean}
apattern %v([pattern_ua]) pattern
gpattern CATHODE IN pattern_ua 0 1e-6
cjunction IN CATHODE 150f
cpad IN 0 100f

* model and sampler
nfe IN OUTP OUTN 0 frontend_va
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.options interp
.tran 25p {stop} 0 25p

.control
pre_osdi build/model/frontend.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
let vdiff = v(outp) - v(outn)
wrdata wander.dat vdiff
.endc
.end
