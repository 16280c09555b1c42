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

* values kept in shell variables, because every tran starts a new plot
* 0.6 pC range
let pct = -1
let emax = -1
let pre = -1
let top = -1
let late = -1
tran 0.2u 1.03m 0 1u
meas tran pre find v(out) at=4u
meas tran top find v(out) at=27u
meas tran late find v(out) at=1.027m
let swing = pre - top
if pre > 0
  if top > 0
    if late > 0
      if swing > 0.1
        let pct = (late - top) / swing * 100
      end
    end
  end
end

* element voltages at rest and 10 us after the step
let emax = 0
let d1 = abs(v(out) - v(xamp.xcore.s1))
let d2 = abs(v(xamp.xcore.s1) - v(xamp.xcore.s2))
let d3 = abs(v(xamp.xcore.s2) - v(xamp.xcore.s3))
let d4 = abs(v(xamp.xcore.s3) - v(xamp.xcore.s4))
let d5 = abs(v(xamp.xcore.s4) - v(xamp.xcore.s5))
let d6 = abs(v(xamp.xcore.s5) - v(in))
let e = -1
meas tran e find d1 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d1 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d2 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d2 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d3 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d3 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d4 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d4 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d5 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d5 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d6 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d6 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let emv = emax * 1e3
set pct_lo = $&pct
set rest_lo = $&pre
set elem_lo = $&emv

* 2.4 pC range
alterparam rangev = 1
alterparam iamp = 240n
reset
let pct = -1
let emax = -1
let pre = -1
let top = -1
let late = -1
tran 0.2u 1.03m 0 1u
meas tran pre find v(out) at=4u
meas tran top find v(out) at=27u
meas tran late find v(out) at=1.027m
let swing = pre - top
if pre > 0
  if top > 0
    if late > 0
      if swing > 0.1
        let pct = (late - top) / swing * 100
      end
    end
  end
end

* element voltages at rest and 10 us after the step
let emax = 0
let d1 = abs(v(out) - v(xamp.xcore.s1))
let d2 = abs(v(xamp.xcore.s1) - v(xamp.xcore.s2))
let d3 = abs(v(xamp.xcore.s2) - v(xamp.xcore.s3))
let d4 = abs(v(xamp.xcore.s3) - v(xamp.xcore.s4))
let d5 = abs(v(xamp.xcore.s4) - v(xamp.xcore.s5))
let d6 = abs(v(xamp.xcore.s5) - v(in))
let e = -1
meas tran e find d1 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d1 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d2 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d2 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d3 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d3 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d4 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d4 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d5 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d5 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d6 at=4u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let e = -1
meas tran e find d6 at=27u
if e < 0
  let emax = 1
end
let emax = max(emax, e)
let emv = emax * 1e3
set pct_hi = $&pct
set rest_hi = $&pre
set elem_hi = $&emv

let ev = vector(2)
let ev[0] = $elem_lo
let ev[1] = $elem_hi
let element_max_mv = vecmax(ev)
echo "lo_pct = $pct_lo"
echo "hi_pct = $pct_hi"
echo "element_max_mv = $&element_max_mv"
echo "rest_lo_v = $rest_lo"
echo "rest_hi_v = $rest_hi"
.endc
.end
