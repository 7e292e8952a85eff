kimtiafrontend input range: prbs7 at 2.5 Gb/s, 400 uA peak-to-peak on a 200 uA mean and 200 uA on 100 uA

.include circuits/frontend.sp
.include benches/prbs7_data.inc

vdd VDD 0 {vdd}
vcathode CATHODE 0 {vdd}
ibias VDD IBIAS dc 20u

* photodiode and sampler
iphoto CATHODE IN dc 200u
fdata CATHODE IN vdata 10
cjunction IN CATHODE 150f
cpad IN 0 100f
xfe VDD 0 IN IBIAS OUTP OUTN frontend
csamplep OUTP 0 100f
csamplen OUTN 0 100f

* the 40 uA pattern, sensed in a loop of its own and copied into IN by fdata
xdata CATHODE DATA prbs7_data
vdata DATA CATHODE 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* the mean is half the swing, so the photocurrent falls to zero on every zero
foreach swing 400u 200u
  let gain = $swing / 40u
  let mean = $swing / 2
  alter fdata gain = $&gain
  alter iphoto dc = $&mean
  tran 2p 102.6n 0 5p
  let vdiff = v(outp) - v(outn)
  wrdata swing_$swing vdiff
end
.endc
.end
