kimtiafrontend ac: transimpedance, bandwidth, high-pass corner and tia peaking

.include circuits/frontend.sp

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 0 ac 1
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

.control
set zt_least = 1e30
set bw_least = 1e30
set hp_most = 0
set peaking_most = -1e30
set peaking_hf_most = -1e30
set wr_singlescale
set wr_vecnames

foreach mean 0 100u 200u
  alter iphoto dc = $mean
  ac dec 40 100 20G
  let zt = mag(v(outp) - v(outn))
  let tia = mag(v(xfe.tia_out))

  let zmid = -1
  let fhigh = -1
  let flow = -1
  let tiamid = -1
  let tiapeak = -1
  let tiapeak_hf = -1
  meas ac zmid find zt at=100e6
  meas ac tiamid find tia at=100e6
  let corner = zmid / sqrt(2)
  meas ac fhigh when zt=$&corner fall=last
  meas ac flow when zt=$&corner rise=1
  meas ac tiapeak max tia from=1e6 to=20e9
  meas ac tiapeak_hf max tia from=100e6 to=20e9
  if zmid < 0 or fhigh < 0 or flow < 0 or tiamid < 0 or tiapeak < 0 or tiapeak_hf < 0
    echo "ac: a measurement failed at mean $mean"
    quit 1
  end

  wrdata zt_$mean zt tia

  let zt_dbohm = 20 * log10(zmid)
  let bw_ghz = fhigh / 1e9
  let hp_khz = flow / 1e3
  let peaking_db = 20 * log10(tiapeak / tiamid)
  let peaking_hf_db = 20 * log10(tiapeak_hf / tiamid)
  echo "at $mean: zt_dbohm $&zt_dbohm bw_ghz $&bw_ghz hp_khz $&hp_khz tia_peaking_db $&peaking_db tia_peaking_hf_db $&peaking_hf_db"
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
  if peaking_hf_db > $peaking_hf_most
    set peaking_hf_most = "$&peaking_hf_db"
  end
end

echo "zt_dbohm = $zt_least"
echo "bw_ghz = $bw_least"
echo "hp_khz = $hp_most"
echo "tia_peaking_db = $peaking_most"
echo "tia_peaking_hf_db = $peaking_hf_most"
.endc
.end
