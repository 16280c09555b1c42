* charge_amp gain in each range from a 10% step (0.06 pC and 0.24 pC)

.param dcop=0
.include $ROOT/benches/amp.inc
.param iamp=6n

* detector: 10 us of charge with 1 us edges, 40 us after settle opens
idet 0 in pulse(0 {iamp} 420u 1u 1u 9u 1)

* Trapezoidal integration: with gear the time step collapses on the POhm nodes once the loop
* has settled (430 us took 1.7 minutes against 1 s).
.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 445 us / 1.33 pF = 0.33 uV a run,
* against 1 % of the ratio's +/-3 % limit, 0.03 % of either 45 mV step (13 uV)
.options abstol=1e-15

.control
save out in

* values are kept in shell variables because every tran starts a new plot
foreach range 0 1
  if $range = 1
    alterparam rangev = 1
    alterparam iamp = 24n
    reset
  end
  let pre = -1
  let post = -1
  let gain = -1
  tran 0.1u 445u 0 0.5u
  if $range = 0
    option
  end
  meas tran pre avg v(out) from=410u to=419u
  meas tran post avg v(out) from=435u to=445u
  if pre > 0 & post > 0
    let gain = (pre - post) * 1e3 / (0.06 * (1 + 3 * $range))
  end
  set gain_$range = $&gain
  set rest_$range = $&pre
end

let lo = $gain_0
let hi = $gain_1
let ratio = -1
if lo > 0 & hi > 0
  let ratio = lo / hi
end
echo "lo_mv_per_pc = $gain_0"
echo "hi_mv_per_pc = $gain_1"
echo "ratio = $&ratio"
echo "rest_lo_v = $rest_0"
echo "rest_hi_v = $rest_1"
.endc
.end
