model_va_step: the compiled model in transient, a 10 uA current step

.include model_card.inc

* tight step control, so that the test sees the model and not the integration error
.options reltol=1e-4 trtol=1

iin 0 IN pwl(0 0 1n 0 1.001n 10u)
nfe IN OUTP OUTN 0 frontend_va
cloadp OUTP 0 100f
cloadn OUTN 0 100f

.control
pre_osdi frontend.osdi
set wr_singlescale
set wr_vecnames
tran 1p 3u 0 5n
let vdiff = v(outp) - v(outn)
wrdata step.dat vdiff
.endc
.end
