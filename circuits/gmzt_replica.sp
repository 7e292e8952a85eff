.subckt gmzt_replica VST VDD VSS IBIAS INHI INLO OUTHI OUTLO

* injection bias
* The units mirror the front end's IBIAS diode from its gate, as the stage's loop does.
xunit pbias IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4            ; four 1 um units of the 20 um diode, 4 ua
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=2          ; the loop's 0.5 ua per um

* high replica
* Half of one side of the stage: four of its eight fingers, same finger width and length.
* A quarter-scale pair spread the stage's gain over 30 samples at slow_cold to 6.78 dB.
xgmhip gmhi INHI VST VST sg13_lv_pmos w=16u l=0.13u ng=4
xgmhin gmhi INHI VSS VSS sg13_lv_nmos w=12u l=0.3u ng=4
xzthip OUTHI gmhi VST VST sg13_lv_pmos w=16u l=0.13u ng=4
xzthin OUTHI gmhi VSS VSS sg13_lv_nmos w=12u l=0.3u ng=4
xrfhi1 gmhi rfhi1 VSS rppd w=2u l=5.0u b=0                       ; two of the stage's rf units, twice its rf
xrfhi2 rfhi1 OUTHI VSS rppd w=2u l=5.0u b=0
xinjhi gmhi pbias VDD VDD sg13_lv_pmos w=32u l=2u ng=8           ; 16 ua, half of the 32 ua that the loop gives one side

* low replica
xgmlop gmlo INLO VST VST sg13_lv_pmos w=16u l=0.13u ng=4
xgmlon gmlo INLO VSS VSS sg13_lv_nmos w=12u l=0.3u ng=4
xztlop OUTLO gmlo VST VST sg13_lv_pmos w=16u l=0.13u ng=4
xztlon OUTLO gmlo VSS VSS sg13_lv_nmos w=12u l=0.3u ng=4
xrflo1 gmlo rflo1 VSS rppd w=2u l=5.0u b=0
xrflo2 rflo1 OUTLO VSS rppd w=2u l=5.0u b=0
xinjlo gmlo pbias VDD VDD sg13_lv_pmos w=32u l=2u ng=8
.ends gmzt_replica
