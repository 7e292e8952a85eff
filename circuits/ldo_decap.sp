.subckt ldo_decap VDD VSS
xmos VSS VDD VSS VSS sg13_lv_nmos w=2800u l=3u ng=280         ; 8,400 um2 of gate, about 100 pf in inversion; l=3u keeps the channel at a few ohm
.ends ldo_decap
