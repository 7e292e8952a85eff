kimtiafrontend enable: start-up from EN rising, with the front end at 0 and 200 uA and with no load, power-up with EN tied to VDDH, and an EN toggle

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 pwl(0 {vdd} 1u {vdd} 2u {vdd})
vref VREF 0 {vref}
ven EN 0 pwl(0 0 1u 0 1.01u {vdd})
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the ldo alone with no load, its tail mirrored from the channel's bias diode
vddhalone VDDHALONE 0 {vdd}
xalone VDDHALONE 0 VREF EN IBIAS VDDALONE ldo

.control
* With the stage on its rail, KLU takes under half of the default solver's time on
* these runs, where it was no faster on the channel before
option klu
set wr_singlescale
set wr_vecnames
save v(xch.vdd) v(xch.vst) v(outp) v(outn) v(vddalone) v(vddh)

* EN rises at 1 us: VDD within 1 % of its final value by 21 us, and the
* output offset within 15 mV from 101 us on
* A failed meas keeps its value from the run before, so each starts from -1 and is checked.
foreach mean 0 200u
  alter iphoto dc = $mean
  tran 20n 121u 0 250n
  let vdd = v(xch.vdd)
  let offset = abs(v(outp) - v(outn)) * 1000
  wrdata enable_$mean vdd offset v(vddalone)

  let vst = v(xch.vst)
  let final = -1
  let at20 = -1
  let peak = -1
  let worst_offset = -1
  let vst_peak = -1
  meas tran final avg vdd from=111u to=121u
  meas tran at20 find vdd at=21u
  meas tran peak max vdd
  meas tran worst_offset max offset from=101u to=121u
  meas tran vst_peak max vst
  if final <= 0 or at20 < 0 or peak < 0 or worst_offset < 0 or vst_peak < 0
    echo "enable: a measurement failed at mean $mean"
    quit 1
  end
  echo "vst_peak_v = $&vst_peak"
  let error = abs(at20 - final) / final * 100
  echo "vdd_error_pct = $&error"
  echo "vdd_peak_v = $&peak"
  echo "offset_mv = $&worst_offset"
  echo "vdd_final_v = $&final"

  if $mean = 0
    let alone = v(vddalone)
    let alone_final = -1
    let alone_at20 = -1
    let alone_peak = -1
    meas tran alone_final avg alone from=111u to=121u
    meas tran alone_at20 find alone at=21u
    meas tran alone_peak max alone
    if alone_final <= 0 or alone_at20 < 0 or alone_peak < 0
      echo "enable: a measurement of the ldo alone failed"
      quit 1
    end
    let alone_error = abs(alone_at20 - alone_final) / alone_final * 100
    echo "noload_error_pct = $&alone_error"
    echo "noload_peak_v = $&alone_peak"
    echo "noload_final_v = $&alone_final"
  end
end

* EN tied to VDDH, which ramps from 0 with VREF and IBIAS already present: the power-on
* hold must keep the soft start until VDDH is up
let top = v(vddh)[0]
set top = "$&top"
foreach ramp 1u 10u
  let rampend = $ramp
  let flat = 2 * rampend
  alter @vddh[pwl] = [ 0 0 $&rampend $top $&flat $top ]
  alter @ven[pwl] = [ 0 0 $&rampend $top $&flat $top ]
  foreach mean 0 200u
    alter iphoto dc = $mean
    tran 20n 110u 0 250n
    let vdd = v(xch.vdd)
    let offset = abs(v(outp) - v(outn)) * 1000
    let vst = v(xch.vst)
    let peak = -1
    let worst_offset = -1
    let vst_peak = -1
    meas tran peak max vdd
    meas tran worst_offset max offset from=100u to=110u
    meas tran vst_peak max vst
    if peak < 0 or worst_offset < 0 or vst_peak < 0
      echo "enable: a measurement failed at ramp $ramp and mean $mean"
      quit 1
    end
    echo "vst_peak_v = $&vst_peak"
    echo "vdd_peak_v = $&peak"
    echo "offset_mv = $&worst_offset"
    echo "tied_peak_v = $&peak"
    echo "tied_offset_mv = $&worst_offset"
  end
end

* EN toggled low for 5 us and back with VDDH up: VST must stay under its ceiling
* while the ldo's soft start and the rail come back
alter @vddh[pwl] = [ 0 $top 1u $top ]
alter @ven[pwl] = [ 0 $top 2u $top 2.01u 0 7u 0 7.01u $top 45u $top ]
alter iphoto dc = 100u
tran 20n 45u 0 250n
let vdd = v(xch.vdd)
let vst = v(xch.vst)
let peak = -1
let vst_peak = -1
let vst_final = -1
meas tran peak max vdd from=2u to=45u
meas tran vst_peak max vst
meas tran vst_final avg vst from=40u to=45u
if peak < 0 or vst_peak < 0 or vst_final <= 0
  echo "enable: a measurement failed on the EN toggle"
  quit 1
end
echo "vdd_peak_v = $&peak"
echo "vst_peak_v = $&vst_peak"
echo "toggle_vst_peak_v = $&vst_peak"
echo "toggle_vst_final_v = $&vst_final"
.endc
.end
