.subckt tia_replica VDD VSS IN OUT

* half-width inverter
XMP OUT IN VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10   ; half the tia pmos, same 4 um finger
XMN OUT IN VSS VSS sg13_lv_nmos w=15u l=0.3u ng=5     ; half the tia nmos, same 3 um finger

* feedback
* Two tia resistor units are placed in series, so the contact resistance
* doubles too and the output stays at the tia vm.
XRF1 IN MID VSS rppd w=1u l=3.3u b=0
XRF2 MID OUT VSS rppd w=1u l=3.3u b=0
.ends tia_replica
