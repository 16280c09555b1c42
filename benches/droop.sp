* charge_amp droop in 1 ms after a full-scale step from rest, in each range

.include $ROOT/spice/charge_amp.spice
.param rangev=0 iamp=60n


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

* detector: full scale in 10 us, edges 1 us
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
option method=gear reltol=1e-4
save out in xamp.xcore.s1 xamp.xcore.s2 xamp.xcore.s3 xamp.xcore.s4 xamp.xcore.s5

* Figures are carried in shell variables because every tran starts a new plot; a figure that
* cannot be measured is not printed, so the run gives no value.
set ok = 1
set element_mv = 0
foreach range 0 1
  if $range = 1
    alterparam rangev = 1
    alterparam iamp = 240n
    reset
  end
  tran 0.2u 1.03m 0 1u
  let pre = -1
  let top = -1
  let late = -1
  meas tran pre find v(out) at=4u
  meas tran top find v(out) at=27u
  meas tran late find v(out) at=1.027m
  let swing = pre - top
  if pre < 0 | top < 0 | late < 0 | swing < 0.1
    set ok = 0
  end
  let pct = (late - top) / swing * 100
  if $range = 0
    set pct_lo = $&pct
  else
    set pct_hi = $&pct
  end

  * element voltages at rest and 10 us after the step
  let d1 = abs(v(out) - v(xamp.xcore.s1))
  let d2 = abs(v(xamp.xcore.s1) - v(xamp.xcore.s2))
  let d3 = abs(v(xamp.xcore.s2) - v(xamp.xcore.s3))
  let d4 = abs(v(xamp.xcore.s3) - v(xamp.xcore.s4))
  let d5 = abs(v(xamp.xcore.s4) - v(xamp.xcore.s5))
  let d6 = abs(v(xamp.xcore.s5) - v(in))
  foreach element d1 d2 d3 d4 d5 d6
    foreach at 4u 27u
      let e = -1
      meas tran e find $element at=$at
      if e < 0
        set ok = 0
      end
      let e_mv = 1e3 * e
      if e_mv > $element_mv
        set element_mv = $&e_mv
      end
    end
  end
end

if $ok = 1
  echo "lo_pct = $pct_lo"
  echo "hi_pct = $pct_hi"
  echo "element_max_mv = $element_mv"
end
.endc
.end
