.subckt supply_filter VDD VSS VLOCAL

* series resistor
xr VDD VLOCAL VSS rppd w=10u l=1.8u b=0                  ; about 60 ohm, drops 8 mv at slow_cold and 52 mv at fast_cold

* mos decoupling
xc VSS VLOCAL VSS VSS sg13_lv_nmos w=720u l=2u ng=40      ; about 17 pf in inversion, pole near 150 mhz; l=2u keeps the channel at a few ohm, far under the series resistor
.ends supply_filter
