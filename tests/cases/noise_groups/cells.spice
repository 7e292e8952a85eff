* cells of the noise groups case
.subckt tia VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=1u
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
XRF IN OUT VSS rppd w=1u l=1u b=0
.ends tia

.subckt dcoc_sink VDD VSS IN CTRL PBIAS
xsink IN CTRL source VSS sg13_lv_nmos w=1u l=1u
xdegen source VSS VSS rppd w=1u l=1u b=0
xsource IN PBIAS VDD VDD sg13_lv_pmos w=1u l=1u
.ends dcoc_sink

.subckt s2d VDD VSS SIG REF OUTP OUTN
xload VDD OUTP VSS rppd w=1u l=1u b=0
xpair OUTP SIG tail VSS sg13_lv_nmos w=1u l=1u
xtail tail VSS VSS rppd w=1u l=1u b=0
xdummy VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends s2d

.subckt lowpass VSS IN OUT
XR IN OUT VSS rhigh w=1u l=1u b=0
XC OUT VSS cap_cmim w=1u l=1u
.ends lowpass

.subckt frontend VDD VSS IN IBIAS OUTP OUTN
xtia VDD VSS IN tia_out tia
xs2d VDD VSS tia_out ref OUTP OUTN s2d
xaverage VSS tia_out avg lowpass
xsink VDD VSS IN ctrl pbias dcoc_sink
xmirror pbias pbias VDD VDD sg13_lv_pmos w=1u l=1u
xwire IN VSS cparasitic c=30f
.ends frontend
