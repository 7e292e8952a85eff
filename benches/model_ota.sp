kimtiafrontend model_ota: offset loop ota transconductance and integrator capacitance

vdd VDD 0 {vdd}
ibias VDD IBIAS dc 20u
xbias VDD 0 IBIAS nbias pbias bias

* output held at the sink gate, ac on the averaged input
vavg AVG 0 dc {vm} ac 1
vref REF 0 dc {vm}
xota VDD 0 AVG REF nbias OUT dcoc_ota
vout OUT 0 dc {ctrl}

* a second copy driven at its output
xload VDD 0 REF REF nbias LOAD dcoc_ota
vload LOAD 0 dc {ctrl} ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 10 100 1e6
let transfer = -i(vout)
let admittance = -i(vload)
wrdata model_ota.dat transfer admittance
.endc
.end
