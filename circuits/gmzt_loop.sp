.subckt gmzt_loop VDD VSS SENSEP SENSEN IBIAS CTRL_OTA CTRL_INJ INJP INJN

* bias
* The units mirror the front end's IBIAS diode from its gate, so nothing is drawn from the bias line.
xunit pbias IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=4            ; four 1 um units of the 20 um diode, 4 ua
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xotatail otatail pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1     ; 0.25 ua, sets the crossover with the integrator
xinjtail injtail pbias VDD VDD sg13_lv_pmos w=128u l=2u ng=8     ; 64 ua, corrects 25 to 45 mv at the output

* sense low-pass
xrp SENSEP avgp VSS rhigh w=0.5u l=100u b=0                      ; about 0.28 mohm
xcp avgp VSS cap_cmim w=18u l=18u                               ; pole near 1 mhz, far above the crossover
xrn SENSEN avgn VSS rhigh w=0.5u l=100u b=0
xcn avgn VSS cap_cmim w=18u l=18u

* transconductor pair
xinn diode avgn otatail VDD sg13_lv_pmos w=16u l=4u ng=2         ; weak inversion, 64 um2 for offset
xinp CTRL_OTA avgp otatail VDD sg13_lv_pmos w=16u l=4u ng=2

* mirror
* Strong inversion keeps the diode near 0.3 v at every corner, where the injection pair
* still has headroom, and lowers the mirror's share of the offset.
xmirref diode diode VSS VSS sg13_lv_nmos w=1u l=40u ng=1
xmirout CTRL_OTA diode VSS VSS sg13_lv_nmos w=1u l=40u ng=1

* integrator
xcint CTRL_OTA VSS cap_cmim w=40u l=62u                         ; about 3.7 pf

* injection pair
* The reference gate sits on the mirror diode, which the integrator equals at balance.
xinjp INJP CTRL_INJ injtail VDD sg13_lv_pmos w=24u l=0.5u ng=8   ; wide for a steep steer, 64 ua within 0.2 v
xinjn INJN diode injtail VDD sg13_lv_pmos w=24u l=0.5u ng=8
.ends gmzt_loop
