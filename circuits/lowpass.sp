.subckt lowpass VSS IN OUT
XR IN OUT VSS rhigh w=0.5u l=52u b=0     ; about 170 kohm, a negligible load on the tia output
XC OUT VSS cap_cmim w=24u l=24u          ; pole near 1.1 mhz at typical, 0.74 mhz at slow_cold
.ends lowpass
