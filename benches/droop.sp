* charge_amp droop in 1 ms after a full-scale step from rest, in each range

.param dcop=0
.include $ROOT/benches/amp.inc
.param iamp=60n

* detector: full scale in 10 us, edges 1 us, 40 us after settle opens
idet 0 in pulse(0 {iamp} 420u 1u 1u 9u 1)

* Trapezoidal integration: with gear the time step collapses on the POhm nodes once the loop
* has settled (430 us took 1.7 minutes against 1 s).
.options method=trap

* abstol 1e-15 bounds the error charge on in at 1e-15 A x 1.45 ms, 1.1 uV on C_F against the
* limit's 1.8 mV; at 1e-16 Newton needs about 40 iterations a point once the loop has settled
.options abstol=1e-15

.control
save out in xamp.xcore.s1 xamp.xcore.s2 xamp.xcore.s3 xamp.xcore.s4 xamp.xcore.s5

* Figures are carried in shell variables because every tran starts a new plot; a figure that
* cannot be measured is not printed, so the run gives no value.
set ok = 1
set late_mv = 0
set early_mv = 0
foreach range 0 1
  if $range = 1
    alterparam rangev = 1
    alterparam iamp = 240n
    reset
  end
  tran 0.1u 1.45m 0 0.5u
  option
  let pre = -1
  let top = -1
  let late = -1
  meas tran pre find v(out) at=419u
  meas tran top find v(out) at=442u
  meas tran late find v(out) at=1.442m
  let swing = pre - top
  if pre < 0 | top < 0 | late < 0 | swing < 0.1
    set ok = 0
  end
  let pct = (late - top) / swing * 100
  set pct_$range = $&pct

  * element voltages 10 us after the step and at the end of the millisecond; the static split
  * is element_static's
  let d1 = abs(v(out) - v(xamp.xcore.s1))
  let d2 = abs(v(xamp.xcore.s1) - v(xamp.xcore.s2))
  let d3 = abs(v(xamp.xcore.s2) - v(xamp.xcore.s3))
  let d4 = abs(v(xamp.xcore.s3) - v(xamp.xcore.s4))
  let d5 = abs(v(xamp.xcore.s4) - v(xamp.xcore.s5))
  let d6 = abs(v(xamp.xcore.s5) - v(in))
  foreach element d1 d2 d3 d4 d5 d6
    let e = -1
    meas tran e find $element at=442u
    if e < 0
      set ok = 0
    end
    let e_mv = 1e3 * e
    if e_mv > $early_mv
      set early_mv = $&e_mv
    end
    let e = -1
    meas tran e find $element at=1.442m
    if e < 0
      set ok = 0
    end
    let e_mv = 1e3 * e
    if e_mv > $late_mv
      set late_mv = $&e_mv
    end
  end
end

if $ok = 1
  echo "lo_pct = $pct_0"
  echo "hi_pct = $pct_1"
  echo "element_1ms_mv = $late_mv"
  echo "element_10us_mv = $early_mv"
end
.endc
.end
