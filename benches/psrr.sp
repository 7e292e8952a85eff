kimtiafrontend psrr: supply to differential output, 1 kHz to 10 GHz

.include circuits/frontend.sp

vdd VDD 0 dc {vdd} ac 1
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames

* drop of the local supplies at the operating point
op
let local_drop_mv = (v(vdd) - v(xfe.vlocal)) * 1000
let replica_drop_mv = (v(vdd) - v(xfe.vlocal_rep)) * 1000
echo "local_drop_mv = $&local_drop_mv"
echo "replica_drop_mv = $&replica_drop_mv"

* the photodiode cathode keeps its own quiet supply
ac dec 20 1k 10G
let gain = mag(v(outp) - v(outn))
let gain_db = 20 * log10(gain)
wrdata psrr.dat gain_db

let gain_max = -1
let at_1m = -1
let at_100m = -1
let at_1g = -1
meas ac gain_max max gain
meas ac at_1m find gain at=1e6
meas ac at_100m find gain at=100e6
meas ac at_1g find gain at=1e9
if gain_max < 0 or at_1m < 0 or at_100m < 0 or at_1g < 0
  echo "psrr: a measurement failed"
  quit 1
end

let worst_db = 20 * log10(gain_max)
let gain_1mhz_db = 20 * log10(at_1m)
let gain_100mhz_db = 20 * log10(at_100m)
let gain_1ghz_db = 20 * log10(at_1g)
echo "supply_gain_max_db = $&worst_db"
echo "supply_gain_1mhz_db = $&gain_1mhz_db"
echo "supply_gain_100mhz_db = $&gain_100mhz_db"
echo "supply_gain_1ghz_db = $&gain_1ghz_db"
.endc
.end
