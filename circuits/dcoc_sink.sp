.subckt dcoc_sink VDD VSS IN CTRL PBIAS

* sink
* Keep l short of the long-channel region because the reverse short-channel effect would drop the gate
* at 20 uA below the ota output range on the fast and hot corners.
xsink IN CTRL source VSS sg13_lv_nmos w=16u l=0.5u ng=4   ; gate 0.28 to 0.65 v for 20 to 220 ua over corners, inside the ota range with 50 mv to spare
xdegen source VSS VSS rppd w=2u l=3.0u b=0                ; about 430 ohm, flattens gm,sink and lowers its noise

* 20 ua source
xsource IN PBIAS VDD VDD sg13_lv_pmos w=10u l=2u ng=1     ; saturated with in at vm on every corner, small drain

.ends dcoc_sink
