* charge_amp loop gain in each range, vout loaded by C_S and unloaded
* The loop is broken at the OTA's inn gate by a 1e9 H inductor that holds the DC point and opens the loop
* for the AC analysis, and the test signal enters through a 1 F capacitor.
.param rangev=0 csload=1


vdda vdda 0 {vdd}
iref vdda iref 0.5u
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc 0 1meg
rbr ibr 0 1meg

* vbase and controls
vb vb0 0 0.8
rb vb0 vbase 1k
vrange range0 0 {rangev*vddd}
rrange range0 range 1k
vsettle settle0 0 0
rsettle settle0 settle 1k

* loop break at inn
lbreak in inn 1e9
cinject inn inject 1
vinject inject 0 dc 0 ac 1

xota vdda 0 vbase inn out vbn vcn vbp vcp ca_ota
xcore vdda 0 in out vbase range settle ca_core
cdet in 0 20p

* C_S, switched in by the load parameter
vcs cs0 0 0.25
rcs cs0 cs 1k
xcs1 out csl cap_cmim w=14.8u l=14.8u
xcs2 out csl cap_cmim w=14.8u l=14.8u
xcs3 out csl cap_cmim w=14.8u l=14.8u
rcsl csl cs {1/csload - 1 + 1m}

.control
save in inn out

* each case keeps its margin in a shell variable, because every ac starts a new plot
let pm = -1
ac dec 40 10 100meg
let t = -v(in) / v(inn)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac pm find tph when tdb=0
set lo_cs = $&pm

alterparam csload = 1e-12
reset
let pm = -1
ac dec 40 10 100meg
let t = -v(in) / v(inn)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac pm find tph when tdb=0
set lo_open = $&pm

alterparam rangev = 1
alterparam csload = 1
reset
let pm = -1
ac dec 40 10 100meg
let t = -v(in) / v(inn)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac pm find tph when tdb=0
set hi_cs = $&pm

alterparam csload = 1e-12
reset
let pm = -1
ac dec 40 10 100meg
let t = -v(in) / v(inn)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac pm find tph when tdb=0
set hi_open = $&pm

* phase of T at crossover, turned into margin; a failed measure stays at -1
let p = vector(4)
let p[0] = $lo_cs
let p[1] = $lo_open
let p[2] = $hi_cs
let p[3] = $hi_open
let m = p + 180
let m1 = m[0]
let m2 = m[1]
let m3 = m[2]
let m4 = m[3]
if p[0] = -1
  let m1 = -1
end
if p[1] = -1
  let m2 = -1
end
if p[2] = -1
  let m3 = -1
end
if p[3] = -1
  let m4 = -1
end
echo "pm_lo_deg = $&m1"
echo "pm_lo_deg = $&m2"
echo "pm_hi_deg = $&m3"
echo "pm_hi_deg = $&m4"
.endc
.end
