.subckt gmzt_replica VST VDD VSS IBIAS INHI INLO OUTHI OUTLO

* injection bias
* The units mirror the front end's IBIAS diode from its gate, as the stage's loop does.
xunit pbias IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4            ; four 1 um units of the 20 um diode, 4 ua
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=2          ; the loop's 0.5 ua per um

* high replica
* A quarter of one side of the stage: two of its eight fingers, same finger width and length.
xgmhip gmhi INHI VST VST sg13_lv_pmos w=8u l=0.13u ng=2
xgmhin gmhi INHI VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
xzthip OUTHI gmhi VST VST sg13_lv_pmos w=8u l=0.13u ng=2
xzthin OUTHI gmhi VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
xrfhi1 gmhi rfhi1 VSS rppd w=2u l=5.0u b=0                       ; four of the stage's rf units, four times its rf
xrfhi2 rfhi1 rfhi2 VSS rppd w=2u l=5.0u b=0
xrfhi3 rfhi2 rfhi3 VSS rppd w=2u l=5.0u b=0
xrfhi4 rfhi3 OUTHI VSS rppd w=2u l=5.0u b=0
xinjhi gmhi pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=4           ; 8 ua, a quarter of the 32 ua that the loop gives one side

* low replica
xgmlop gmlo INLO VST VST sg13_lv_pmos w=8u l=0.13u ng=2
xgmlon gmlo INLO VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
xztlop OUTLO gmlo VST VST sg13_lv_pmos w=8u l=0.13u ng=2
xztlon OUTLO gmlo VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2
xrflo1 gmlo rflo1 VSS rppd w=2u l=5.0u b=0
xrflo2 rflo1 rflo2 VSS rppd w=2u l=5.0u b=0
xrflo3 rflo2 rflo3 VSS rppd w=2u l=5.0u b=0
xrflo4 rflo3 OUTLO VSS rppd w=2u l=5.0u b=0
xinjlo gmlo pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=4
.ends gmzt_replica
