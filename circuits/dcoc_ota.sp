.subckt dcoc_ota VDD VSS AVG REF NBIAS OUT

* tail bias
xtailref pgate NBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1     ; one unit of the bias diode, about 1 ua
xtaildiode pgate pgate VDD VDD sg13_lv_pmos w=8u l=2u ng=1   ; weak inversion, low saturation voltage
xtail tail pgate VDD VDD sg13_lv_pmos w=8u l=2u ng=1         ; 0.15 v of headroom at slow_cold with inputs at vm

* input isolation
* The pair's gates hang about 0.15 pf on the n-well and tail, which follow VDD, so at GHz they
* would tie the reference to VDD. The resistors keep that off ref and avg, and carry no dc current.
xisoref REF refgate VSS rhigh w=0.5u l=6u b=0                ; about 16 kohm, pole near 60 mhz, far above the loop
xisoavg AVG avggate VSS rhigh w=0.5u l=6u b=0                ; twin of xisoref

* input pair
xinref casgate refgate tail VDD sg13_lv_pmos w=24u l=3u ng=2     ; weak inversion, gm 11 to 17 us, 72 um2 for offset
xinavg OUT avggate tail VDD sg13_lv_pmos w=24u l=3u ng=2

* cascoded mirror
* The lv nmos has an early voltage of only 2 to 4 v even at long l, so the mirror is cascoded for gain.
xcasbias casgate mirgate VSS rhigh w=0.5u l=20u b=0          ; self bias, sets the low end of the output range near 0.2 v
xcasref mirgate casgate mirsource VSS sg13_lv_nmos w=16u l=4u ng=1   ; wide, low vgs keeps the output range low
xcasout OUT casgate outsource VSS sg13_lv_nmos w=16u l=4u ng=1
xmirref mirsource mirgate VSS VSS sg13_lv_nmos w=6u l=12u ng=1       ; low gm against the pair, 72 um2 for offset
xmirout outsource mirgate VSS VSS sg13_lv_nmos w=6u l=12u ng=1

* integrator
xcap1 OUT VSS cap_cmim w=70u l=70u                          ; two of these give about 15 pf
xcap2 OUT VSS cap_cmim w=70u l=70u

.ends dcoc_ota
