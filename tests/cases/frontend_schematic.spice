* front end that only wires its leaf cells
.subckt tia VDD VSS IN OUT
X0 OUT IN VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
.subckt frontend VDD VSS IN IBIAS OUTP OUTN
xtia VDD VSS IN tia_out tia
.ends
