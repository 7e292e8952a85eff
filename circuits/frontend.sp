* kimtiafrontend top level: wiring and estimated wire loads only

.subckt frontend VDD VSS IN IBIAS OUTP OUTN

* signal path
xtia VDD VSS IN tia_out tia
xs2d VDD VSS tia_out ref OUTP OUTN s2d

* replica reference
xreplica VDD VSS replica_in replica_out tia_replica
xreference VSS replica_out ref lowpass

* offset cancellation
xaverage VSS tia_out avg lowpass
xota VDD VSS avg ref nbias ctrl dcoc_ota
xsink VDD VSS IN ctrl pbias dcoc_sink
xbias VDD VSS IBIAS nbias pbias bias

* wire loads until the top level is drawn
xwire_in IN VSS cparasitic c=30f
xwire_rf IN tia_out cparasitic c=7f
xwire_tia tia_out VSS cparasitic c=30f
xwire_ref ref VSS cparasitic c=5f
xwire_outp OUTP VSS cparasitic c=5f
xwire_outn OUTN VSS cparasitic c=5f
.ends frontend

* the same cells with the offset loop brought out at the ota output and the
* sink gate, so that the loop bench can break it with a probe
.subckt frontend_open VDD VSS IN IBIAS OUTP OUTN CTRL_OTA CTRL_SINK
xtia VDD VSS IN tia_out tia
xs2d VDD VSS tia_out ref OUTP OUTN s2d
xreplica VDD VSS replica_in replica_out tia_replica
xreference VSS replica_out ref lowpass
xaverage VSS tia_out avg lowpass
xota VDD VSS avg ref nbias CTRL_OTA dcoc_ota
xsink VDD VSS IN CTRL_SINK pbias dcoc_sink
xbias VDD VSS IBIAS nbias pbias bias
.ends frontend_open
