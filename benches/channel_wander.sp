kimtiafrontend channel_wander: prbs31 through the compiled channel model, 40 uA peak-to-peak on a 100 uA mean

.model channel_va kimtia_channel zt0={zt0} f0={f0} q={q} fhp={fhp} stage_gain={stage_gain}
+ stage_f0={stage_f0} stage_q={stage_q} fcouple={fcouple} ftrim={ftrim} vcm={vcm}

* the pattern is read point by point, because a pwl source of this length is searched from its start at every time step
.model pattern filesource (file="prbs31_source.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* supplies at the typical corner's, with EN high from the start
vddh VDDH 0 1.42
vref VREF 0 0.6
ven EN 0 1.42
vcathode CATHODE 0 1.42
ibias VDDH IBIAS dc 20u

* photodiode, mean and pattern in uA
iphoto CATHODE IN dc {mean}
apattern %v([pattern_ua]) pattern
gpattern CATHODE IN pattern_ua 0 1e-6
cjunction IN CATHODE 150f
cpad IN 0 100f

* model and sampler
nch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel_va
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* trapezoidal integration rings on the chain of high-pass nodes and takes thirty times the steps
.options interp method=gear
.tran 25p {stop} 0 25p

.control
pre_osdi build/model/channel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
let vdiff = v(outp) - v(outn)
wrdata channel_wander.dat vdiff
.endc
.end
