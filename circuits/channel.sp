.include ldo.sp
.include frontend.sp

.subckt channel VDDH VSS VREF EN IN IBIAS OUTP OUTN
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS OUTP OUTN frontend
.ends channel

* the ldo's loop brought out, for the loop bench
.subckt channel_open VDDH VSS VREF EN IN IBIAS OUTP OUTN FB_DIV FB_AMP
xldo VDDH VSS VREF EN IBIAS vdd FB_DIV FB_AMP ldo_open
xfe vdd VSS IN IBIAS OUTP OUTN frontend
.ends channel_open
