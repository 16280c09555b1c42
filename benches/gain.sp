* charge_amp gain in each range from a 10% step (0.06 pC and 0.24 pC)

.include $ROOT/spice/charge_amp.spice
.param rangev=0 iamp=6n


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

* detector: 10 us of charge with 1 us edges, pushed into in
cdet in 0 20p
idet 0 in pulse(0 {iamp} 5u 1u 1u 9u 1)

xamp vdda 0 in out vbase range settle vbn vcn vbp vcp charge_amp

* C_S load
vcs cs0 0 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u

.control
save out in

* values are kept in shell variables because every tran starts a new plot
let pre = -1
let post = -1
let gain = -1
tran 0.1u 40u
meas tran pre avg v(out) from=2u to=4u
meas tran post avg v(out) from=35u to=40u
if pre > 0
  if post > 0
    let gain = (pre - post) * 1e3 / 0.06
  end
end
set lo_gain = $&gain
set lo_rest = $&pre

alterparam rangev = 1
alterparam iamp = 24n
reset
let pre = -1
let post = -1
let gain = -1
tran 0.1u 40u
meas tran pre avg v(out) from=2u to=4u
meas tran post avg v(out) from=35u to=40u
if pre > 0
  if post > 0
    let gain = (pre - post) * 1e3 / 0.24
  end
end
set hi_gain = $&gain
set hi_rest = $&pre

let lo = $lo_gain
let hi = $hi_gain
let ratio = -1
if lo > 0
  if hi > 0
    let ratio = lo / hi
  end
end
echo "lo_mv_per_pc = $lo_gain"
echo "hi_mv_per_pc = $hi_gain"
echo "ratio = $&ratio"
echo "rest_lo_v = $lo_rest"
echo "rest_hi_v = $hi_rest"
.endc
.end
