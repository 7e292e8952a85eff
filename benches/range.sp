kimtiafrontend range: sink gate against the ota output range

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* front end at its operating point
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* ota alone, its reference made by the replica as in the front end
ibias2 VDD IBIAS2 dc 20u
xbias VDD 0 IBIAS2 NBIAS PBIAS bias
xsupply VDD 0 VLOCAL supply_filter
xreplica VLOCAL 0 REPLICA_IN REPLICA_OUT tia_replica
xreference 0 VLOCAL REPLICA_OUT REF lowpass
eaverage AVG_BASE 0 REF 0 1
vdiff AVG AVG_BASE dc 0
xota VDD 0 AVG REF NBIAS OTA_OUT dcoc_ota

.control
op
let gate = v(xfe.ctrl)
set gate_dark = "$&gate"
alter iphoto dc = 200u
op
let gate = v(xfe.ctrl)
set gate_lit = "$&gate"

dc vdiff -6m 6m 20u
let gain = -deriv(v(ota_out))
let half = vecmax(gain) / 2
let ota_low = -1
let ota_high = -1
meas dc ota_low find v(ota_out) when gain=$&half cross=last
meas dc ota_high find v(ota_out) when gain=$&half cross=1
if ota_low < 0 or ota_high < 0
  echo "range: the ota output range was not found"
  quit 1
end
let margin_low_mv = ($gate_dark - ota_low) * 1000
let margin_high_mv = (ota_high - $gate_lit) * 1000
let gain_peak = vecmax(gain)

echo "sink_gate_0ua_v = $gate_dark"
echo "sink_gate_200ua_v = $gate_lit"
echo "ota_low_v = $&ota_low"
echo "ota_high_v = $&ota_high"
echo "ota_gain_peak = $&gain_peak"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
.endc
.end
