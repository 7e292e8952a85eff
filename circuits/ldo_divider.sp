.subckt ldo_divider VDD VSS VREF VREFF FB ENB

* divider
* FB is 12/23 of VDD, so VDD settles at 1.15 v from 0.6 v. The 23 equal units are drawn
* interleaved about a common centre.
xtop1 VDD t1 VSS rppd w=1u l=10u b=0                           ; about 2.6 kohm a unit, 19 ua through 23
xtop2 t1 t2 VSS rppd w=1u l=10u b=0
xtop3 t2 t3 VSS rppd w=1u l=10u b=0
xtop4 t3 t4 VSS rppd w=1u l=10u b=0
xtop5 t4 t5 VSS rppd w=1u l=10u b=0
xtop6 t5 t6 VSS rppd w=1u l=10u b=0
xtop7 t6 t7 VSS rppd w=1u l=10u b=0
xtop8 t7 t8 VSS rppd w=1u l=10u b=0
xtop9 t8 t9 VSS rppd w=1u l=10u b=0
xtop10 t9 t10 VSS rppd w=1u l=10u b=0
xtop11 t10 FB VSS rppd w=1u l=10u b=0
xbot1 FB b1 VSS rppd w=1u l=10u b=0
xbot2 b1 b2 VSS rppd w=1u l=10u b=0
xbot3 b2 b3 VSS rppd w=1u l=10u b=0
xbot4 b3 b4 VSS rppd w=1u l=10u b=0
xbot5 b4 b5 VSS rppd w=1u l=10u b=0
xbot6 b5 b6 VSS rppd w=1u l=10u b=0
xbot7 b6 b7 VSS rppd w=1u l=10u b=0
xbot8 b7 b8 VSS rppd w=1u l=10u b=0
xbot9 b8 b9 VSS rppd w=1u l=10u b=0
xbot10 b9 b10 VSS rppd w=1u l=10u b=0
xbot11 b10 b11 VSS rppd w=1u l=10u b=0
xbot12 b11 VSS VSS rppd w=1u l=10u b=0

* reference filter
* It is also the soft start. EN low empties the capacitor, and at EN rising VREFF, and VDD
* with it, rises with the filter's time constant.
xrf1 VREF f1 VSS rhigh w=0.5u l=32u b=0                       ; six segments, about 600 kohm
xrf2 f1 f2 VSS rhigh w=0.5u l=32u b=0
xrf3 f2 f3 VSS rhigh w=0.5u l=32u b=0
xrf4 f3 f4 VSS rhigh w=0.5u l=32u b=0
xrf5 f4 f5 VSS rhigh w=0.5u l=32u b=0
xrf6 f5 VREFF VSS rhigh w=0.5u l=32u b=0
xcf VREFF VSS cap_cmim w=52u l=52u                            ; about 4 pf, tau near 2.5 us
xdischarge VREFF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    
.ends ldo_divider
