* four fingers of one device, one of another width, a capacitor and a resistor
.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 A B VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X2 A B VSS VSS sg13_lv_nmos ad=3p pd=8u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 A B VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X4 A B VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X5 A B VSS rppd w=1u l=10u
C0 A VSS 1.5f
.ends cell
