.subckt ldo_decap VDD VSS

* mos decoupling, one instance a drawn row
xmos1 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; 1,400 um2 of gate, about 17 pf in inversion; l=3u keeps the channel at a few ohm, and 17.95 um fingers keep the active within 20 um of a tie row
xmos2 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; as xmos1, six rows give 8,400 um2 and about 100 pf
xmos3 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; as xmos1
xmos4 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; as xmos1
xmos5 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; as xmos1
xmos6 VSS VDD VSS VSS sg13_lv_nmos w=466.7u l=3u ng=26      ; as xmos1

* mim above the rows
xmim1 VDD VSS cap_cmim w=41.6u l=116.16u                     ; about 7.3 pf over half the rows, split in two because one mim may cover at most 5,625 um2
xmim2 VDD VSS cap_cmim w=41.6u l=116.16u                     ; twin of xmim1
.ends ldo_decap
