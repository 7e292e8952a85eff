kimtiafrontend model_input: capacitance at the tia input with the tia output held

vdd VDD 0 {vdd}
ibias VDD IBIAS dc 20u

* input driven and output held at vm, so rf carries no dc current
vin IN 0 dc {vm} ac 1
vout tia_out 0 dc {vm}
xsupply1 VDD 0 vlocal supply_filter
xsupply2 VDD 0 vlocal supply_filter
xtia vlocal 0 IN tia_out tia
xsink VDD 0 IN CTRL pbias dcoc_sink
xbias VDD 0 IBIAS nbias pbias bias
vctrl CTRL 0 dc {ctrl}

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10e6 1e9
let admittance = -i(vin)
wrdata model_input.dat admittance
.endc
.end
