channel_va_enable: the compiled channel model from EN low to EN high

.include channel_card.inc
vddh VDDH 0 1.42
vref VREF 0 0.6
ven EN 0 pwl(0 0 10u 0 10.01u 1.42)
ibias 0 IBIAS dc 20u
nch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel_va
iin 0 IN dc 0
cloadp OUTP 0 100f
cloadn OUTN 0 100f

.control
pre_osdi channel.osdi
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 20n
let current = -i(vddh)
wrdata enable.dat v(outp) v(outn) current
.endc
.end
