kimtiafrontend channel_offset: differential output and common mode of the channel at dc over the mean range

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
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
let cm_200u = -1
meas dc cm_0u find common at=0
meas dc cm_200u find common at=200u
if cm_0u < 0 or cm_200u < 0
  echo "channel_offset: the output common mode was not found"
  quit 1
end
echo "out_cm_mv_0u = $&cm_0u"
echo "out_cm_mv_200u = $&cm_200u"
.endc
.end
