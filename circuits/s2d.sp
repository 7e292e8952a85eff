.subckt s2d VDD VSS SIG REF OUTP OUTN

* input pair
xmsig OUTP SIG srcp VSS sg13_lv_nmos w=66u l=0.3u ng=12    ; 20 um2 for offset, l tracks the tia nmos
xmref OUTN REF srcn VSS sg13_lv_nmos w=66u l=0.3u ng=12    ; twin of xmsig

* loads
xrloadp VDD OUTP VSS rppd w=6u l=8.6u b=0                  ; 420 ohm at wcs, 350 at bcs; longer drives the pair into triode at ff, 100 c, 1.32 v
xrloadn VDD OUTN VSS rppd w=6u l=8.6u b=0                  ; twin of xrloadp

* tails
xrtailp srcp VSS VSS rppd w=10u l=2.2u b=0                 ; 70 ohm, about 35 mv drop at slow_cold
xrtailn srcn VSS VSS rppd w=10u l=2.2u b=0                 ; twin of xrtailp

* r-c degeneration
xrdegen srcp degen VSS rppd w=10u l=2.2u b=0               ; 70 ohm, keeps the boost modest at fast_cold
xcdegen degen srcn cap_cmim w=26u l=26u                    ; 1.1 pf at wcs, zero well below the tia pole at slow_cold for 3 % more bandwidth

.ends s2d
