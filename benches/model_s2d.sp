kimtiafrontend model_s2d: s2d gain, driven at vm with its reference at the same level

vdd VDD 0 {vdd}
vsig SIG 0 dc {vm} ac 1
vref REF 0 dc {vm}
xs2d VDD 0 SIG REF OUTP OUTN s2d
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set wr_singlescale
set wr_vecnames
op
let vcm_v = (v(outp) + v(outn)) / 2
let offset_mv = (v(outp) - v(outn)) * 1000
echo "vcm_v = $&vcm_v"
echo "s2d_offset_mv = $&offset_mv"
ac dec 40 1e6 20e9
let gain = v(outp) - v(outn)
wrdata model_s2d.dat gain
.endc
.end
