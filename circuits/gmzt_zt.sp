.subckt gmzt_zt VDD VSS INP INN OUTP OUTN

* inverters
* The ratio is that of the transconductors, so both sit at vm and no dc current flows
* through the feedback.
xinvpp OUTP INP VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8  ; eight fingers as the transconductors, so a quarter-scale replica has two of each
xinvpn OUTP INP VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8
xinvnp OUTN INN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
xinvnn OUTN INN VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8

* feedback
xrfp INP OUTP VSS rppd w=2u l=5.0u b=0                    ; 0.69 kohm at typical; more gain lifts the front end's own supply ripple past -20 db at fast_cold
xrfn INN OUTN VSS rppd w=2u l=5.0u b=0
.ends gmzt_zt
