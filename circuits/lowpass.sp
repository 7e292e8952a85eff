.subckt lowpass VSS VLOCAL IN OUT
XR IN OUT VSS rhigh w=0.5u l=54u b=0     ; about 175 kohm, a negligible load on the tia output
XCL OUT VSS cap_cmim w=24u l=9.15u       ; with xch 0.85 pf, pole near 1.1 mhz at typical
XCH OUT VLOCAL cap_cmim w=24u l=13.4u    ; with the ota input 58 % returns to the supply, the share in which the tia output follows it
.ends lowpass
