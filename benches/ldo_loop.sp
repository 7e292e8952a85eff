kimtiafrontend ldo_loop: ldo loop gain with the front end as the load, broken between the divider and the amplifier

.include circuits/frontend.sp
.include circuits/ldo.sp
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
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN FB_DIV FB_AMP channel_open
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* channel_open joins the extracted cells without the channel's top-level routes
* the amplifier input draws no current, so a series voltage probe alone gives the return ratio
vprobe FB_AMP FB_DIV dc 0 ac 1

.control
set pm_least = 1e30
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  ac dec 20 10 1G
  let ratio = -v(fb_div) / v(fb_amp)
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  wrdata ldo_loop_$mean gain phase

  let fcross = -1
  meas ac fcross when gain=1 fall=1
  if fcross < 0
    echo "ldo_loop: no crossover at mean $mean"
    quit 1
  end
  meas ac phasecross find phase at=$&fcross
  let pm = 180 + phasecross
  let crossover_mhz = fcross / 1e6
  let dcgain_db = 20 * log10(gain[0])
  echo "at $mean: pm_deg $&pm crossover_mhz $&crossover_mhz dc_gain_db $&dcgain_db"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
end

echo "pm_deg = $pm_least"
.endc
.end
