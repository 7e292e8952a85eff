.subckt ldo_amp VDDH VSS VREFF FB IBIAS EN OUT

* tail
* It mirrors the front end's IBIAS diode (20 um by 2 um at 20 ua) from its gate, which
* is the IBIAS port itself, so the ldo draws nothing from the bias line.
xtail tailsw IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=8        ; eight 1 um units of the 20 um diode, 8 ua
xen tail EN tailsw VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; a few mv at 8 ua, open with EN low

* input pair
* FB drives the side of the mirror diode, so the output, the pass gate, rises with VDD.
xinref OUT VREFF tail VSS sg13_lv_nmos w=16u l=2u ng=2        ; weak inversion at the 0.6 v common mode, 32 um2 for offset
xinfb mirin FB tail VSS sg13_lv_nmos w=16u l=2u ng=2          ; twin of xinref

* mirror load
xmirin mirin mirin VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1      ; long for gain, and the output follows VDDH as the pass gate must
xmirout OUT mirin VDDH VDDH sg13_lv_pmos w=4u l=2u ng=1
.ends ldo_amp
