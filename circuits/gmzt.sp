* gm-ZT gain stage: wiring only

.subckt gmzt VDDH VDD VSS VREF EN INP INN IBIAS OUTP OUTN VST
xrail VDDH VSS VREF EN IBIAS repouthi repoutlo taphi taplo VST gmzt_rail
xbias VDD VSS IBIAS vm inhi inlo taphi taplo gmzt_bias
xreplica VST VDD VSS IBIAS inhi inlo repouthi repoutlo gmzt_replica
xgm VST VSS INP INN ztinp ztinn vm gmzt_gm
xzt VST VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD VSS OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
.ends gmzt

* the offset loop brought out between the integrator and the injection pair
.subckt gmzt_open VDDH VDD VSS VREF EN INP INN IBIAS OUTP OUTN VST CTRL_OTA CTRL_INJ
xrail VDDH VSS VREF EN IBIAS repouthi repoutlo taphi taplo VST gmzt_rail
xbias VDD VSS IBIAS vm inhi inlo taphi taplo gmzt_bias
xreplica VST VDD VSS IBIAS inhi inlo repouthi repoutlo gmzt_replica
xgm VST VSS INP INN ztinp ztinn vm gmzt_gm
xzt VST VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD VSS OUTP OUTN IBIAS CTRL_OTA CTRL_INJ ztinp ztinn gmzt_loop
.ends gmzt_open

* the rail's loop brought out between the replicas and the amplifier's sensing inputs
.subckt gmzt_rail_open VDDH VDD VSS VREF EN INP INN IBIAS OUTP OUTN VST SENSEHI_REPLICA SENSEHI_RAIL SENSELO_REPLICA SENSELO_RAIL
xrail VDDH VSS VREF EN IBIAS SENSEHI_RAIL SENSELO_RAIL taphi taplo VST gmzt_rail
xbias VDD VSS IBIAS vm inhi inlo taphi taplo gmzt_bias
xreplica VST VDD VSS IBIAS inhi inlo SENSEHI_REPLICA SENSELO_REPLICA gmzt_replica
xgm VST VSS INP INN ztinp ztinn vm gmzt_gm
xzt VST VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop VDD VSS OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
.ends gmzt_rail_open
