kimtiafrontend gmzt_rail_ceiling: the stage rail with its loop at its limit, at power-up with EN tied to VDDH on a 10 us ramp and on an EN toggle

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 pwl(0 0 10u {vdd} 11u {vdd})
vref VREF 0 {vref}
ven EN 0 pwl(0 0 10u {vdd} 11u {vdd})
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u
vcathode CATHODE 0 {vdd}
vtop TOP 0 {vdd}

* photodiode and sampler
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* Both of the amplifier's sensing inputs sit on the high replica, so it sees no gain and
* asks for the highest VST it can get. Only the ceiling holds VST then.
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN REPHI REPHI REPLO REPHI channel_rail_open

.control
* KLU takes about 60 % of the default solver's time on these runs
option klu
set wr_singlescale
set wr_vecnames
op
let top = v(top)
set top = "$&top"
save v(xch.vst) v(vddh) v(en)
set peak_most = 0
set limit_most = 0

* A failed meas keeps its value from the run before, so each starts from -1 and is checked.
* the case is the ramp in microseconds, 0 for the EN toggle; the 10 us ramp overshoots
* more than the 1 us one, because the ceiling's tail is up before VDDH is
foreach case 10 0
  if $case = 10
    alter @vddh[pwl] = [ 0 0 10u $top 11u $top ]
    alter @ven[pwl] = [ 0 0 10u $top 11u $top ]
    set stop = 40e-6
    set window = 35e-6
  end
  if $case = 0
    alter @vddh[pwl] = [ 0 $top 1u $top ]
    alter @ven[pwl] = [ 0 $top 2u $top 2.01u 0 7u 0 7.01u $top ]
    set stop = 40e-6
    set window = 35e-6
  end
  tran 20n $stop 0 50n
  let vst = v(xch.vst)
  wrdata gmzt_rail_ceiling_$case vst v(vddh) v(en)

  let peak = -1
  let final = -1
  meas tran peak max vst
  meas tran final avg vst from=$window to=$stop
  if peak < 0 or final <= 0
    echo "gmzt_rail_ceiling: a measurement failed in case $case"
    quit 1
  end
  echo "case $case: vst_peak_v $&peak limit_v $&final"
  if peak > $peak_most
    set peak_most = "$&peak"
  end
  if final > $limit_most
    set limit_most = "$&final"
  end
end

echo "vst_peak_v = $peak_most"
echo "limit_v = $limit_most"
.endc
.end
