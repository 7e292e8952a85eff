.subckt gmzt_gm VDD VSS INP INN OUTP OUTN VM

* bias inverter
* One finger of each transconductor device, so vm tracks their switching point at a
* sixth of their current.
xbiasp VM VM VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xbiasn VM VM VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1

* couplers
xcoupp gatep INP cap_cmim w=22.6u l=59u                    ; 2 pf, top plate on the gate, bottom plate on the driven side
xcoupn gaten INN cap_cmim w=22.6u l=59u

* gate bias
* Twelve segments a side, 1.5 mohm: with the gate's own capacitance the coupling corner is
* 42 khz at typical and 72 khz at fast_hot, where rhigh is lowest.
xbiasrp1 VM biasp1 VSS rhigh w=0.5u l=46u b=0          ; 125 kohm a segment
xbiasrp2 biasp1 biasp2 VSS rhigh w=0.5u l=46u b=0
xbiasrp3 biasp2 biasp3 VSS rhigh w=0.5u l=46u b=0
xbiasrp4 biasp3 biasp4 VSS rhigh w=0.5u l=46u b=0
xbiasrp5 biasp4 biasp5 VSS rhigh w=0.5u l=46u b=0
xbiasrp6 biasp5 biasp6 VSS rhigh w=0.5u l=46u b=0
xbiasrp7 biasp6 biasp7 VSS rhigh w=0.5u l=46u b=0
xbiasrp8 biasp7 biasp8 VSS rhigh w=0.5u l=46u b=0
xbiasrp9 biasp8 biasp9 VSS rhigh w=0.5u l=46u b=0
xbiasrp10 biasp9 biasp10 VSS rhigh w=0.5u l=46u b=0
xbiasrp11 biasp10 biasp11 VSS rhigh w=0.5u l=46u b=0
xbiasrp12 biasp11 gatep VSS rhigh w=0.5u l=46u b=0
xbiasrn1 VM biasn1 VSS rhigh w=0.5u l=46u b=0
xbiasrn2 biasn1 biasn2 VSS rhigh w=0.5u l=46u b=0
xbiasrn3 biasn2 biasn3 VSS rhigh w=0.5u l=46u b=0
xbiasrn4 biasn3 biasn4 VSS rhigh w=0.5u l=46u b=0
xbiasrn5 biasn4 biasn5 VSS rhigh w=0.5u l=46u b=0
xbiasrn6 biasn5 biasn6 VSS rhigh w=0.5u l=46u b=0
xbiasrn7 biasn6 biasn7 VSS rhigh w=0.5u l=46u b=0
xbiasrn8 biasn7 biasn8 VSS rhigh w=0.5u l=46u b=0
xbiasrn9 biasn8 biasn9 VSS rhigh w=0.5u l=46u b=0
xbiasrn10 biasn9 biasn10 VSS rhigh w=0.5u l=46u b=0
xbiasrn11 biasn10 biasn11 VSS rhigh w=0.5u l=46u b=0
xbiasrn12 biasn11 gaten VSS rhigh w=0.5u l=46u b=0

* transconductors
xinvpp OUTP gatep VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8  ; fingers of the tia; eight reach 7.5 db below 1.2 v of rail at ss, 0 c, bcs
xinvpn OUTP gatep VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8
xinvnp OUTN gaten VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
xinvnn OUTN gaten VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8
.ends gmzt_gm
