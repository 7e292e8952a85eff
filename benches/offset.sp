kimtiafrontend offset: differential output at dc over the mean range

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
dc iphoto 0 200u 25u
let offset = (v(outp) - v(outn)) * 1000
print offset
let largest = vecmax(abs(offset))
echo "offset_mv = $&largest"
.endc
.end
