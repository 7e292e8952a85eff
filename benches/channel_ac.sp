kimtiafrontend channel_ac: transimpedance, bandwidth, high-pass corner and peaking through the channel

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/channel.sp

vddh VDDH 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vbias BIASSUPPLY 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias BIASSUPPLY IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 0 ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xch VDDH 0 VREF EN IN IBIAS OUTP OUTN channel
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set zt_least = 1e30
set bw_least = 1e30
set hp_most = 0
set peaking_most = -1e30
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  ac dec 40 100 20G
  let zt = mag(v(outp) - v(outn))

  let zmid = -1
  let fhigh = -1
  let flow = -1
  let zpeak = -1
  meas ac zmid find zt at=100e6
  let corner = zmid / sqrt(2)
  meas ac fhigh when zt=$&corner fall=last
  meas ac flow when zt=$&corner rise=1
  meas ac zpeak max zt from=1e6 to=20e9
  if zmid < 0 or fhigh < 0 or flow < 0 or zpeak < 0
    echo "channel_ac: a measurement failed at mean $mean"
    quit 1
  end

  wrdata channel_zt_$mean zt

  let zt_dbohm = 20 * log10(zmid)
  let bw_ghz = fhigh / 1e9
  let hp_khz = flow / 1e3
  let peaking_db = 20 * log10(zpeak / zmid)
  echo "at $mean: zt_dbohm $&zt_dbohm bw_ghz $&bw_ghz hp_khz $&hp_khz peaking_db $&peaking_db"
  if zt_dbohm < $zt_least
    set zt_least = "$&zt_dbohm"
  end
  if bw_ghz < $bw_least
    set bw_least = "$&bw_ghz"
  end
  if hp_khz > $hp_most
    set hp_most = "$&hp_khz"
  end
  if peaking_db > $peaking_most
    set peaking_most = "$&peaking_db"
  end
end

echo "zt_dbohm = $zt_least"
echo "bw_ghz = $bw_least"
echo "hp_khz = $hp_most"
echo "peaking_db = $peaking_most"
.endc
.end
