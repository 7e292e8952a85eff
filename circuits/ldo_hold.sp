.subckt ldo_hold VDDH VSS GATE VREFF

* detector
* xsense turns on once VDDH exceeds a PMOS diode drop plus 10/7 of an NMOS threshold, 0.5 to
* 1.1 V over the corners. Both thresholds track the amplifier's own headroom.
xdiode top top VDDH VDDH sg13_lv_pmos w=1u l=1u ng=1
xr1 top r1 VSS rhigh w=0.5u l=60u b=0                        ; ten segments, about 1.6 mohm
xr2 r1 r2 VSS rhigh w=0.5u l=60u b=0
xr3 r2 tap VSS rhigh w=0.5u l=60u b=0
xr4 tap r4 VSS rhigh w=0.5u l=60u b=0
xr5 r4 r5 VSS rhigh w=0.5u l=60u b=0
xr6 r5 r6 VSS rhigh w=0.5u l=60u b=0
xr7 r6 r7 VSS rhigh w=0.5u l=60u b=0
xr8 r7 r8 VSS rhigh w=0.5u l=60u b=0
xr9 r8 r9 VSS rhigh w=0.5u l=60u b=0
xr10 r9 VSS VSS rhigh w=0.5u l=60u b=0
xsense hold tap VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; short for its higher threshold
xload hold top VDDH VDDH sg13_lv_pmos w=0.5u l=2u ng=1        ; a quarter of the diode current
xkick hold VDDH hold VSS sg13_lv_nmos w=2u l=2u ng=1          ; about 50 ff to VDDH while hold lags, lifts hold on a fast ramp

* hold
* hold high keeps the pass gate at VDDH and the reference filter empty, so the soft start
* begins from 0 when the detector lets go.
xinvp holdb hold VDDH VDDH sg13_lv_pmos w=1u l=0.13u ng=1
xinvn holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpullup GATE holdb VDDH VDDH sg13_lv_pmos w=2u l=0.13u ng=1
xdischarge VREFF hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; short for its higher threshold: 2 na into the 600 kohm filter at fast_hot, where a 2/0.3 um one leaked 23 na
.ends ldo_hold
