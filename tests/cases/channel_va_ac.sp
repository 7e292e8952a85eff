channel_va_ac: the compiled channel model, supply rejection with EN high

.include channel_card.inc
vddh VDDH 0 dc 1.42 ac 1
vref VREF 0 0.6
ven EN 0 1.42
ibias 0 IBIAS dc 20u
nch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel_va
iin 0 IN dc 0
cloadp OUTP 0 100f
cloadn OUTN 0 100f

.control
pre_osdi channel.osdi
set wr_singlescale
set wr_vecnames
op
let current = -i(vddh)
let common = (v(outp) + v(outn)) / 2
print current common v(ibias)
ac dec 20 1k 10G
let gain = v(outp) - v(outn)
wrdata ac.dat gain
.endc
.end
