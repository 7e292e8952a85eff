.subckt ldo VDDH VSS VREF EN IBIAS VDD
xdivider VDD VSS VREF vreff fb enb ldo_divider
xamp VDDH VSS vreff fb IBIAS EN gate ldo_amp
xpass VDDH VSS gate VDD EN enb ldo_pass
xdecap VDD VSS ldo_decap
xhold VDDH VSS gate vreff ldo_hold
.ends ldo

* the loop brought out between the divider and the amplifier, for the loop bench
.subckt ldo_open VDDH VSS VREF EN IBIAS VDD FB_DIV FB_AMP
xdivider VDD VSS VREF vreff FB_DIV enb ldo_divider
xamp VDDH VSS vreff FB_AMP IBIAS EN gate ldo_amp
xpass VDDH VSS gate VDD EN enb ldo_pass
xdecap VDD VSS ldo_decap
xhold VDDH VSS gate vreff ldo_hold
.ends ldo_open
