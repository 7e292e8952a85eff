.subckt tia VDD VSS IN OUT

* inverter
XMP OUT IN VDD VDD sg13_lv_pmos w=80u l=0.13u ng=20  ; vm near 0.5 v at slow_cold against the nmos, wide for bandwidth under the route loads
XMN OUT IN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=10   ; 1.1 ma at typical, l=0.3u doubles the current of minimum length at vm

* feedback
XRF IN OUT VSS rppd w=1u l=3.3u b=0                  ; 0.92 kohm at typical, 0.83 at bcs: 60 dbohm with slow transistors and bcs poly at 1.08 v, 1.5 ghz at slow_cold
.ends tia
