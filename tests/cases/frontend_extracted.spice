* extracted front end with two transistors and two wiring capacitors
.subckt tia VDD VSS IN OUT
X0 OUT IN VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
.subckt frontend VDD VSS IN IBIAS OUTP OUTN
X0 tia_out IN VDD VDD sg13_lv_pmos w=4u l=0.13u
X1 tia_out IN VSS VSS sg13_lv_nmos w=3u l=0.3u
X2 IN tia_out VSS rppd l=2.9u w=1u b=0
Cw0 IN tia_out 1.5e-15
Cw1 IN VSS 2.5e-15
.ends
