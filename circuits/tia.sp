.subckt tia VDD VSS IN OUT

* inverter
XMP OUT IN VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16  ; puts vm near 0.5 v at slow_cold against the nmos
XMN OUT IN VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8    ; 0.9 ma at typical, l=0.3u doubles the current of minimum length at vm

* feedback
XRF IN OUT VSS rppd w=1u l=3.6u b=0                  ; 1.0 kohm at typical, rt near 0.88 kohm with the inverter gain
.ends tia
