kimtiafrontend model_sink: sink gate and gm,sink at a mean, in place at the tia input

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode
iphoto CATHODE IN dc {mean}

* tia on its local supply and sink, sink gate swept
xsupply1 VDD 0 vlocal supply_filter
xsupply2 VDD 0 vlocal supply_filter
xtia vlocal 0 IN tia_out tia
vsense IN sink_in dc 0
xsink VDD 0 sink_in CTRL pbias dcoc_sink
xbias VDD 0 IBIAS nbias pbias bias
vctrl CTRL 0 dc 0.4

.control
dc vctrl 0.15 0.8 1m
let rf_drop = v(in) - v(tia_out)
let sink = i(vsense)
let gm = deriv(sink)

* the loop settles where no current flows through rf
let ctrl_v = -1
let gm_sink = -1
let vm = -1
let sink_at = -1
meas dc ctrl_v when rf_drop=0
meas dc gm_sink find gm at=$&ctrl_v
meas dc vm find v(tia_out) at=$&ctrl_v
meas dc sink_at find sink at=$&ctrl_v
if ctrl_v < 0 or gm_sink <= 0 or vm < 0 or sink_at < 0
  echo "model_sink: no balance point for the sink"
  quit 1
end
let sink_net_ua = sink_at * 1e6
let gm_sink_us = gm_sink * 1e6
echo "ctrl_v = $&ctrl_v"
echo "vm_v = $&vm"
echo "gm_sink_us = $&gm_sink_us"
echo "sink_net_ua = $&sink_net_ua"
.endc
.end
