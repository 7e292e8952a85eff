.subckt ldo_pass VDDH VSS GATE VDD EN ENB

* pass device
xpass VDD GATE VDDH VDDH sg13_lv_pmos w=1000u l=0.3u ng=100   ; 8 ma at 0.2 v of dropout (ff, 0 c); l=0.3u holds the leakage near 1 ua at ff, 100 c, 1.5 v

* compensation
* The dominant pole sits at the gate with its capacitor to VDDH, so the source-gate voltage
* holds against VDDH and the pass device shows its ro, not 1/gm, to the supply.
xcc GATE VDDH cap_cmim w=36u l=36u                            ; about 2 pf beside the gate's own 2 pf, crossover 2 to 3 mhz

* enable
xinvp ENB EN VDDH VDDH sg13_lv_pmos w=1u l=0.13u ng=1
xinvn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpullup GATE EN VDDH VDDH sg13_lv_pmos w=2u l=0.13u ng=1      ; holds the pass device off
xpulldown VDD ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; sinks the pass device's leakage, VDD a few mv
.ends ldo_pass
