kimtiafrontend gmzt_margin: the gain stage's offset loop, broken between its integrator and the injection pair

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/gmzt.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN CTRL_OTA CTRL_INJ channel_stage_open
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* channel_stage_open joins the extracted cells without the channel's top-level routes
* the injection pair's gate draws no current, so a series voltage probe alone gives the return ratio
vprobe CTRL_INJ CTRL_OTA dc 0 ac 1

.control
set pm_least = 1e30
set crossover_most = 0
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  ac dec 20 1 100Meg
  let ratio = -v(ctrl_ota) / v(ctrl_inj)
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  wrdata gmzt_loop_$mean gain phase

  let fcross = -1
  meas ac fcross when gain=1 fall=1
  if fcross < 0
    echo "gmzt_margin: no crossover at mean $mean"
    quit 1
  end
  let phasecross = -1e6
  meas ac phasecross find phase at=$&fcross
  if phasecross < -1e5
    echo "gmzt_margin: no phase at the crossover at mean $mean"
    quit 1
  end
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
