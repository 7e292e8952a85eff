.include ldo.sp
.include frontend.sp
.include gmzt.sp

.subckt channel VDDH VSS VREF EN IN IBIAS OUTP OUTN
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xstage VDDH vdd VSS VREF EN fe_outp fe_outn IBIAS OUTP OUTN vst gmzt
.ends channel

* the ldo's loop brought out, for the ldo_loop bench
.subckt channel_open VDDH VSS VREF EN IN IBIAS OUTP OUTN FB_DIV FB_AMP
xldo VDDH VSS VREF EN IBIAS vdd FB_DIV FB_AMP ldo_open
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xstage VDDH vdd VSS VREF EN fe_outp fe_outn IBIAS OUTP OUTN vst gmzt
.ends channel_open

* the gain stage's offset loop brought out between its integrator and the
* injection pair, for the gmzt_margin bench
.subckt channel_stage_open VDDH VSS VREF EN IN IBIAS OUTP OUTN CTRL_OTA CTRL_INJ
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xstage VDDH vdd VSS VREF EN fe_outp fe_outn IBIAS OUTP OUTN vst CTRL_OTA CTRL_INJ gmzt_open
.ends channel_stage_open

* the rail's loop brought out between the replicas and the amplifier, for the
* gmzt_rail_loop bench
.subckt channel_rail_open VDDH VSS VREF EN IN IBIAS OUTP OUTN SENSEHI_REPLICA SENSEHI_RAIL SENSELO_REPLICA SENSELO_RAIL
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xstage VDDH vdd VSS VREF EN fe_outp fe_outn IBIAS OUTP OUTN vst SENSEHI_REPLICA SENSEHI_RAIL SENSELO_REPLICA SENSELO_RAIL gmzt_rail_open
.ends channel_rail_open
