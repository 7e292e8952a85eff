kimtiafrontend startup: supply ramp with light on, then mean steps

.include circuits/frontend.sp

vdd VDD 0 pwl(0 0 1u {vdd})
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS pwl(0 0 1u 20u)

* photodiode and sampler
iphoto CATHODE IN pwl(0 0 110u 0 110.01u 200u 220u 200u 220.01u 0)
ilight CATHODE IN dc 0
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
save v(outp) v(outn) v(vdd)
set settle_most = 0
set wr_singlescale
set wr_vecnames

* dark: power-up at 0 uA, step to 200 uA at 110 us, back to 0 at 220 us
* lit: power-up at 200 uA
foreach light 0 200u
  alter ilight dc = $light
  if $light = 0
    tran 10n 330u 0 20n uic
    let windows = 3
  else
    tran 10n 110u 0 20n uic
    let windows = 1
  end
  let starts = vector(3) * 110u
  let ends = starts + 109.9u
  let vdiff = abs(v(outp) - v(outn))
  wrdata startup_$light vdiff v(vdd)
  let v95 = 0.95 * v(vdd)[length(v(vdd)) - 1]
  meas tran supply_up when v(vdd)=$&v95 rise=1
  let starts[0] = supply_up

  let window = 0
  while window < windows
    let from = starts[window]
    let to = ends[window]
    meas tran worst max vdiff from=$&from to=$&to
    meas tran final find vdiff at=$&to
    if final > 0.015
      echo "startup: light $light window $&window not within 15 mV at its end"
      quit 1
    end
    let settle = 0
    if worst > 0.015
      meas tran lastout when vdiff=0.015 cross=last from=$&from to=$&to
      let settle = (lastout - from) * 1e6
    end
    echo "light $light window $&window: settle_us $&settle"
    if settle > $settle_most
      set settle_most = "$&settle"
    end
    let window = window + 1
  end
end

echo "settle_us = $settle_most"
.endc
.end
