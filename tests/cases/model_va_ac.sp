model_va_ac: the compiled model in ac and noise, current driven

.include model_card.inc
iin 0 IN dc 0 ac 1
nfe IN OUTP OUTN 0 frontend_va
cloadp OUTP 0 100f
cloadn OUTN 0 100f

.control
pre_osdi frontend.osdi
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn)
ac dec 20 1k 20G
let zt = v(outp) - v(outn)
wrdata ac.dat zt
noise v(outp, outn) iin dec 20 1k 1G
print inoise_total
.endc
.end
