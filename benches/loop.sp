kimtiafrontend loop: offset cancellation loop gain, broken between the ota and the sink gate

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN CTRL_OTA CTRL_SINK frontend_open
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* frontend_open joins the extracted leaf cells without the top-level routes,
* which a loop this slow does not see
* the sink gate draws no current, so a series voltage probe alone gives the return ratio
vprobe CTRL_SINK CTRL_OTA dc 0 ac 1

.control
set pm_least = 1e30
set crossover_most = 0
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  ac dec 20 1 100e6
  let ratio = -v(ctrl_ota) / v(ctrl_sink)
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)

  wrdata loop_$mean gain phase

  let fcross = -1
  meas ac fcross when gain=1 fall=1
  if fcross < 0
    echo "loop: no crossover at mean $mean"
    quit 1
  end
  meas ac phasecross find phase at=$&fcross
  let pm = 180 + phasecross
  let crossover_khz = fcross / 1e3
  let dcgain_db = 20 * log10(gain[0])
  echo "at $mean: pm_deg $&pm crossover_khz $&crossover_khz dc_gain_db $&dcgain_db"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
  if crossover_khz > $crossover_most
    set crossover_most = "$&crossover_khz"
  end
end

echo "pm_deg = $pm_least"
echo "crossover_khz = $crossover_most"
.endc
.end
