.subckt bias VDD VSS IBIAS NBIAS PBIAS

* reference
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=20     ; twenty 1 um fingers, the unit of the ota tail reference
xnbias IBIAS NBIAS VSS rhigh w=0.5u l=5u b=0                 ; about 14 kohm, carries no dc current

* pmos source bias
xnmirror pdiode IBIAS VSS VSS sg13_lv_nmos w=20u l=2u ng=20  ; 1:1 copy of the reference
xpdiode pdiode pdiode VDD VDD sg13_lv_pmos w=10u l=2u ng=1   ; same device as the source in dcoc_sink, pbias 0.37 v at slow_cold

* pbias filter
* The diode and mirror noise would otherwise reach IN through the 20 uA source, so pbias is filtered near 0.8 MHz.
xpfilter pdiode PBIAS VSS rhigh w=0.5u l=37u b=0             ; about 100 kohm
xpdecouple PBIAS VDD cap_cmim w=36u l=36u                    ; about 2 pf to vdd, holds vsg across supply noise

.ends bias
