kimtiafrontend offset: differential output and common mode at dc over the mean range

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

* output common mode, the sampler's input level
let common = (v(outp) + v(outn)) / 2 * 1000
let cm_0u = -1
let cm_100u = -1
let cm_200u = -1
meas dc cm_0u find common at=0
meas dc cm_100u find common at=100u
meas dc cm_200u find common at=200u
if cm_0u < 0 or cm_100u < 0 or cm_200u < 0
  echo "offset: the output common mode was not found"
  quit 1
end
echo "out_cm_mv_0u = $&cm_0u"
echo "out_cm_mv_100u = $&cm_100u"
echo "out_cm_mv_200u = $&cm_200u"
.endc
.end
