.subckt gmzt_bias VDD VSS IBIAS VM INHI INLO TAPHI TAPLO

* reference current
* The units mirror the front end's IBIAS diode from its gate, so nothing is drawn from the bias line.
xunit pbias IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=8            ; eight 1 um units of the 20 um diode, 8 ua
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=2
xsource TAPHI pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=2         ; into the top of the string, a little above 8 ua at its higher drain voltage
xsink TAPLO IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=8            ; the same current out of the bottom

* string
* Ten equal units centred on VM: the inputs span the middle four and the taps all ten,
* so the taps ask for 10/4 of the inputs' difference, 7.96 db, which leaves 7.5 db after
* the couplers' loss of about 0.46 db. Any difference between source and sink flows into
* VM and moves the common mode alone.
xr1 TAPHI s1 VSS rppd w=1u l=14u b=0                            ; 3.69 kohm at typical, so four units give a dv near 125 mv
xr2 s1 s2 VSS rppd w=1u l=14u b=0
xr3 s2 INHI VSS rppd w=1u l=14u b=0
xr4 INHI s4 VSS rppd w=1u l=14u b=0
xr5 s4 VM VSS rppd w=1u l=14u b=0
xr6 VM s6 VSS rppd w=1u l=14u b=0
xr7 s6 INLO VSS rppd w=1u l=14u b=0
xr8 INLO s8 VSS rppd w=1u l=14u b=0
xr9 s8 s9 VSS rppd w=1u l=14u b=0
xr10 s9 TAPLO VSS rppd w=1u l=14u b=0
.ends gmzt_bias
