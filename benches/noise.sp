kimtiafrontend noise: input-referred noise at a 200 uA mean

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 200u ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
ac lin 1 100e6 100e6
let zmid = mag(v(outp) - v(outn))
set zmid = "$&zmid"

* one point a summary keeps each device's integrated noise for the groups
noise v(outp, outn) iphoto dec 20 1k 2G 1
setplot noise2
let in_rms_ua = onoise_total / $zmid * 1e6
let onoise_total_uv = onoise_total * 1e6
echo "zt_ohm = $zmid"
echo "onoise_total_uv = $&onoise_total_uv"
echo "in_rms_ua = $&in_rms_ua"
print all > contributions.txt
.endc
.end
