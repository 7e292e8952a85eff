kimtiafrontend gmzt_rail_ceiling: the stage rail at power-up with EN tied to VDDH on 1 us and 10 us ramps and on an EN toggle, beside a rail whose replicas give no gain

.include circuits/frontend.sp
.include circuits/ldo.sp
.include circuits/gmzt_bias.sp
.include circuits/gmzt_replica.sp

* the stage on its rail; the rail's own current is what enters through vrail less what
* leaves through vload
.subckt rail_stage VDDH VSS VREF EN IN IBIAS OUTP OUTN VST
vrail VDDH railsupply 0
vload railout VST 0
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xrail railsupply VSS VREF EN IBIAS repouthi repoutlo taphi taplo railout gmzt_rail
xbias vdd VSS IBIAS vm inhi inlo taphi taplo gmzt_bias
xreplica VST vdd VSS IBIAS inhi inlo repouthi repoutlo gmzt_replica
xgm VST VSS fe_outp fe_outn ztinp ztinn vm gmzt_gm
xzt VST VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop vdd VSS OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
.ends rail_stage

* the same with both sense inputs on the high replica, so the replicas' difference is
* nil and the loop asks for the highest VST it can get
.subckt rail_limit VDDH VSS VREF EN IN IBIAS OUTP OUTN VST
xldo VDDH VSS VREF EN IBIAS vdd ldo
xfe vdd VSS IN IBIAS fe_outp fe_outn frontend
xrail VDDH VSS VREF EN IBIAS repouthi repouthi taphi taplo VST gmzt_rail
xbias vdd VSS IBIAS vm inhi inlo taphi taplo gmzt_bias
xreplica VST vdd VSS IBIAS inhi inlo repouthi repoutlo gmzt_replica
xgm VST VSS fe_outp fe_outn ztinp ztinn vm gmzt_gm
xzt VST VSS ztinp ztinn OUTP OUTN gmzt_zt
xloop vdd VSS OUTP OUTN IBIAS ctrl ctrl ztinp ztinn gmzt_loop
.ends rail_limit

vddh VDDH 0 pwl(0 0 1u {vdd} 2u {vdd})
vref VREF 0 {vref}
ven EN 0 pwl(0 0 1u {vdd} 2u {vdd})
vbias BIASSUPPLY 0 {vdd}
ibias BIASSUPPLY IBIAS dc 40u
vcathode CATHODE 0 {vdd}
vtop TOP 0 {vdd}

* photodiodes at a 100 uA mean and samplers
iphoto CATHODE IN dc 100u
cjunction IN CATHODE 150f
cpad IN 0 100f
xstage VDDH 0 VREF EN IN IBIAS OUTP OUTN VST rail_stage
csamplep OUTP 0 100f
csamplen OUTN 0 100f
iphotolimit CATHODE INLIMIT dc 100u
cjunctionlimit INLIMIT CATHODE 150f
cpadlimit INLIMIT 0 100f
xlimit VDDH 0 VREF EN INLIMIT IBIAS OUTPLIMIT OUTNLIMIT VSTLIMIT rail_limit
csampleplimit OUTPLIMIT 0 100f
csamplenlimit OUTNLIMIT 0 100f

.control
set wr_singlescale
set wr_vecnames
op
let top = v(top)
set top = "$&top"
save v(vst) v(vstlimit) v(vddh) v(en) i(v.xstage.vrail) i(v.xstage.vload)
set peak_most = 0
set limit_most = 0
set error_most = 0

* A failed meas keeps its value from the run before, so each starts from -1 and is checked.
* the case is the ramp in microseconds, 0 for the EN toggle
foreach case 1 10 0
  if $case = 1
    alter @vddh[pwl] = [ 0 0 1u $top 2u $top ]
    alter @ven[pwl] = [ 0 0 1u $top 2u $top ]
    set stop = 40e-6
    set settled = 6e-6
    set window = 35e-6
  end
  if $case = 10
    alter @vddh[pwl] = [ 0 0 10u $top 11u $top ]
    alter @ven[pwl] = [ 0 0 10u $top 11u $top ]
    set stop = 50e-6
    set settled = 15e-6
    set window = 45e-6
  end
  if $case = 0
    alter @vddh[pwl] = [ 0 $top 1u $top ]
    alter @ven[pwl] = [ 0 $top 2u $top 2.01u 0 7u 0 7.01u $top ]
    set stop = 45e-6
    set settled = 12e-6
    set window = 40e-6
  end
  tran 20n $stop 0 50n
  wrdata gmzt_rail_ceiling_$case v(vst) v(vstlimit) v(vddh) v(en)

  let peak = -1
  let limit_peak = -1
  let final = -1
  let limit_final = -1
  let at5 = -1
  meas tran peak max v(vst)
  meas tran limit_peak max v(vstlimit)
  meas tran final avg v(vst) from=$window to=$stop
  meas tran limit_final avg v(vstlimit) from=$window to=$stop
  meas tran at5 find v(vst) at=$settled
  if peak < 0 or limit_peak < 0 or final <= 0 or limit_final < 0 or at5 < 0
    echo "gmzt_rail_ceiling: a measurement failed in case $case"
    quit 1
  end
  let error = abs(at5 - final) / final * 100
  echo "case $case: vst_peak_v $&peak limit_peak_v $&limit_peak vst_final_v $&final limit_final_v $&limit_final error_5us_pct $&error"
  if peak > $peak_most
    set peak_most = "$&peak"
  end
  if limit_peak > $peak_most
    set peak_most = "$&limit_peak"
  end
  if limit_final > $limit_most
    set limit_most = "$&limit_final"
  end
  if error > $error_most
    set error_most = "$&error"
  end

  if $case = 0
    let off = -1
    let off_load = -1e3
    meas tran off find i(v.xstage.vrail) at=6.5u
    meas tran off_load find i(v.xstage.vload) at=6.5u
    if off < 0 or off_load < -1
      echo "gmzt_rail_ceiling: the powered-down current was not measured"
      quit 1
    end
    let off_na = (off - off_load) * 1e9
    echo "off_na = $&off_na"
  end
end

echo "vst_peak_v = $peak_most"
echo "limit_v = $limit_most"
echo "settle_error_pct = $error_most"
.endc
.end
