* gm-ZT gain stage: wiring only

.subckt gmzt VDD VSS INP INN IBIAS OUTP OUTN
xgm VDD VSS INP INN ztinp ztinn vm gmzt_gm
xzt VDD VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD VSS OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
.ends gmzt

* the offset loop brought out between the integrator and the injection pair
.subckt gmzt_open VDD VSS INP INN IBIAS OUTP OUTN CTRL_OTA CTRL_INJ
xgm VDD VSS INP INN ztinp ztinn vm gmzt_gm
xzt VDD VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD VSS OUTP OUTN IBIAS CTRL_OTA CTRL_INJ ztinp ztinn gmzt_loop
.ends gmzt_open
