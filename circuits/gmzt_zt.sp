.subckt gmzt_zt VDD VSS INP INN OUTP OUTN

* inverters
* The ratio is that of the transconductors, so both sit at vm and no dc current flows
* through the feedback.
xinvpp OUTP INP VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10  ; 0.66 ma at typical
xinvpn OUTP INP VSS VSS sg13_lv_nmos w=30u l=0.3u ng=10
xinvnp OUTN INN VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
xinvnn OUTN INN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=10

* feedback
xrfp INP OUTP VSS rppd w=2u l=5.8u b=0                    ; 0.78 kohm at typical, 11 db of stage gain at slow_cold with 1.6 ghz for the channel
xrfn INN OUTN VSS rppd w=2u l=5.8u b=0
.ends gmzt_zt
