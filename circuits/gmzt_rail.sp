.subckt gmzt_rail VDDH VSS VREF EN IBIAS SENSEHI SENSELO TAPHI TAPLO VST

* enable
xinvp enb EN VDDH VDDH sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpullup gate EN VDDH VDDH sg13_lv_pmos w=1u l=0.5u ng=1           ; long, so its leakage into the gate stays out of the loop's error
xpulldown VST enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bias
* The unit mirrors the front end's IBIAS diode from its gate, so nothing is drawn from the bias line.
xunit biassw IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1           ; two 1 um units of the 20 um diode, 2 ua
xbiasen pbias EN biassw VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdiode pbias pbias VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1
xtaila taila pbias VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1
xtailb tailb pbias VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1
xcassrc ncas pbias VDDH VDDH sg13_lv_pmos w=2u l=2u ng=1          ; 1 ua
xcasdiode ncas ncas VSS VSS sg13_lv_nmos w=1u l=8u ng=1           ; long, so the cascodes leave about 0.2 v across the mirror outputs

* input pairs
* Each pair compares a replica output with the tap on its own side, so it works near
* balance rather than across the whole difference, and the two pairs' transconductances
* need not match. na rises with (SENSEHI - TAPHI) - (SENSELO - TAPLO), nb falls.
xsensehi nb SENSEHI taila VDDH sg13_lv_pmos w=16u l=2u ng=2       ; weak inversion at 1 ua, 32 um2 for offset
xtaphi na TAPHI taila VDDH sg13_lv_pmos w=16u l=2u ng=2
xsenselo na SENSELO tailb VDDH sg13_lv_pmos w=16u l=2u ng=2
xtaplo nb TAPLO tailb VDDH sg13_lv_pmos w=16u l=2u ng=2

* loads
xloada na na VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xloadb nb nb VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* output
* na pulls the gate up through the pmos mirror and nb pulls it down. Both nmos outputs
* are cascoded, because the lv nmos has little output resistance even at l=4u.
xcopy copyc na VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xcopyc up ncas copyc VSS sg13_lv_nmos w=4u l=1u ng=1
xupdiode up up VDDH VDDH sg13_lv_pmos w=4u l=4u ng=1
xup gate up VDDH VDDH sg13_lv_pmos w=4u l=4u ng=1
xdown downc nb VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xdownc gate ncas downc VSS sg13_lv_nmos w=4u l=1u ng=1

* compensation
* The dominant pole sits at the gate with its capacitor to VDDH, so the gate follows VDDH
* while it ramps with EN tied high and the pass device stays off until the loop takes it.
xcc gate VDDH cap_cmim w=44u l=44u                                ; about 3 pf

* pass device
xpass VST gate VDDH VDDH sg13_lv_pmos w=200u l=0.3u ng=20         ; sized for 2.5 ma at 150 mv of dropout at ss, 0 c; l=0.3u for the leakage with EN low

* ceiling
* The divider halves VST against VREF. The reference side's current comes back through
* xcrefload and xcmirror against the sensing side's, so below about 1.19 V cw sits at
* VDDH and xcout is off. Above it the excess flows through xcdiode and is mirrored eight
* times into na, which raises the gate against the amplifier's full pull-down.
xr1 VST d1 VSS rhigh w=0.5u l=27.5u b=0                           ; eight units of about 80 kohm
xr2 d1 d2 VSS rhigh w=0.5u l=27.5u b=0
xr3 d2 d3 VSS rhigh w=0.5u l=27.5u b=0
xr4 d3 fbc VSS rhigh w=0.5u l=27.5u b=0
xr5 fbc d5 VSS rhigh w=0.5u l=27.5u b=0
xr6 d5 d6 VSS rhigh w=0.5u l=27.5u b=0
xr7 d6 d7 VSS rhigh w=0.5u l=27.5u b=0
xr8 d7 VSS VSS rhigh w=0.5u l=27.5u b=0
xcff VST fbc cap_cmim w=10.2u l=15.6u                             ; near the sensing gates' own capacitance, so the divider stays flat
xctail ctailsw IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1          ; 4 ua
xcen ctail EN ctailsw VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcref cref VREF ctail VSS sg13_lv_nmos w=8u l=2u ng=2
xcsense cw fbc ctail VSS sg13_lv_nmos w=8u l=2u ng=2
xcrefload cref cref VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1
xcmirror cw cref VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1           ; the threshold comes from the pair's own tail, not from a second mirror of IBIAS
xcdiode cw cw VDDH VDDH sg13_lv_pmos w=0.5u l=0.5u ng=1           ; small, so cw stays fast at a fraction of a microampere
xcout na cw VDDH VDDH sg13_lv_pmos w=4u l=0.5u ng=1

* decoupling
* Two mos rows facing one gate strap with a mim above them, about 15 pf in all.
xdecap1 VSS VST VSS VSS sg13_lv_nmos w=179.5u l=3u ng=10
xdecap2 VSS VST VSS VSS sg13_lv_nmos w=179.5u l=3u ng=10
xdecapmim VST VSS cap_cmim w=32.4u l=35.4u
.ends gmzt_rail
