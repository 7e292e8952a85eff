* kimtiafrontend top level: wiring only, the routes come from the extracted layout

.subckt frontend VDD VSS IN IBIAS OUTP OUTN

* local supplies of the tia and the replica, two filter units and one
xsupply1 VDD VSS vlocal supply_filter
xsupply2 VDD VSS vlocal supply_filter
xsupplyrep VDD VSS vlocal_rep supply_filter

* signal path
xtia vlocal VSS IN tia_out tia
xs2d VDD VSS tia_out ref OUTP OUTN s2d

* replica reference
xreplica vlocal_rep VSS replica_in replica_out tia_replica
xreference VSS vlocal_rep replica_out ref lowpass

* offset cancellation
xaverage VSS vlocal tia_out avg lowpass
xota VDD VSS avg ref nbias ctrl dcoc_ota
xsink VDD VSS IN ctrl pbias dcoc_sink
xbias VDD VSS IBIAS nbias pbias bias

.ends frontend

* the same cells with the offset loop brought out at the ota output and the
* sink gate, so that the loop bench can break it with a probe. It is built
* from the extracted leaf cells and has no top-level routes.
.subckt frontend_open VDD VSS IN IBIAS OUTP OUTN CTRL_OTA CTRL_SINK
xsupply1 VDD VSS vlocal supply_filter
xsupply2 VDD VSS vlocal supply_filter
xsupplyrep VDD VSS vlocal_rep supply_filter
xtia vlocal VSS IN tia_out tia
xs2d VDD VSS tia_out ref OUTP OUTN s2d
xreplica vlocal_rep VSS replica_in replica_out tia_replica
xreference VSS vlocal_rep replica_out ref lowpass
xaverage VSS vlocal tia_out avg lowpass
xota VDD VSS avg ref nbias CTRL_OTA dcoc_ota
xsink VDD VSS IN CTRL_SINK pbias dcoc_sink
xbias VDD VSS IBIAS nbias pbias bias
.ends frontend_open
