kimtiafrontend gmzt_rail_loop: the stage rail's loop gain with the stage and its replicas as the load, broken at the amplifier's sense inputs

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
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN SENSEHI_REP SENSEHI_AMP SENSELO_REP SENSELO_AMP channel_rail_open
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* channel_rail_open joins the extracted cells without the channel's top-level routes.
* Both sense inputs are broken, driven in antiphase. With SENSEHI alone broken, SENSELO
* still returns the replicas' common mode, which the amplifier rejects only against
* SENSEHI, and the ratio at one input shows a loop that is not there. The inputs are
* gates, so the series probes give the return ratio of the difference.
vprobehi SENSEHI_AMP SENSEHI_REP dc 0 ac 0.5
vprobelo SENSELO_AMP SENSELO_REP dc 0 ac 0.5 180

.control
* KLU takes three quarters of the default solver's time on the extracted channel here
option klu
set pm_least = 1e30
set crossover_most = 0
set dropout_least = 1e30
set vst_most = 0
set error_most = 0
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  op
  let vst = v(xch.vst)
  let dropout = v(vddh) - vst
  let error_mv = (v(sensehi_rep) - v(senselo_rep) - v(xch.xstage.taphi) + v(xch.xstage.taplo)) * 1000
  let error_size = abs(error_mv)
  echo "at $mean: vst_v $&vst dropout_v $&dropout error_mv $&error_mv"
  if dropout < $dropout_least
    set dropout_least = "$&dropout"
  end
  if vst > $vst_most
    set vst_most = "$&vst"
  end
  if error_size > $error_most
    set error_most = "$&error_size"
  end

  ac dec 20 10 1G
  let ratio = -(v(sensehi_rep) - v(senselo_rep)) / (v(sensehi_amp) - v(senselo_amp))
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  wrdata gmzt_rail_loop_$mean gain phase

  let fcross = -1
  meas ac fcross when gain=1 fall=1
  if fcross < 0
    echo "gmzt_rail_loop: no crossover at mean $mean"
    quit 1
  end
  let phasecross = -1e6
  meas ac phasecross find phase at=$&fcross
  if phasecross < -1e5
    echo "gmzt_rail_loop: no phase at the crossover at mean $mean"
    quit 1
  end
  let pm = 180 + phasecross
  let crossover_mhz = fcross / 1e6
  let dcgain_db = 20 * log10(gain[0])
  echo "at $mean: pm_deg $&pm crossover_mhz $&crossover_mhz dc_gain_db $&dcgain_db"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
  if crossover_mhz > $crossover_most
    set crossover_most = "$&crossover_mhz"
  end
end

echo "pm_deg = $pm_least"
echo "crossover_mhz = $crossover_most"
echo "vst_v = $vst_most"
echo "dropout_v = $dropout_least"
echo "error_mv = $error_most"
.endc
.end
