* charge_amp output noise, 0.6 pC range, 1 Hz to 10 kHz

.param dcop=1
.include $ROOT/benches/amp.inc
idet vss in dc 0 ac 1

.control
op

* rest check
* in must sit within 5 mV of vbase and out within the baseline limit, 50 mV (dc_buf's offset puts
* the rest up to 13 mV below vbase at fast_hot), every stack node within 5 mV of the span from in
* to outb, and every ladder node within 10 mV of the span from outb to vbase. A deck cannot tell
* from inside whether ngspice fell back to its transient operating point, so the figure goes out
* under an unconfirmed name and akepyr_meas.post confirms it from the log.
let stack_low = min(v(in), v(xamp.outb)) - 5m
let stack_high = max(v(in), v(xamp.outb)) + 5m
let ladder_low = min(v(xamp.outb), v(vbase)) - 10m
let ladder_high = max(v(xamp.outb), v(vbase)) + 10m
let outside = 0
foreach node xamp.xcore.m1 xamp.xcore.s1 xamp.xcore.m2 xamp.xcore.s2 xamp.xcore.m3 xamp.xcore.s3 xamp.xcore.m4 xamp.xcore.s4 xamp.xcore.m5 xamp.xcore.s5 xamp.xcore.m6
  if v($node) < stack_low | v($node) > stack_high
    let outside = outside + 1
  end
end
foreach node xamp.w1 xamp.xcore.l1 xamp.w2 xamp.xcore.l2 xamp.w3 xamp.xcore.l3 xamp.w4 xamp.xcore.l4 xamp.w5 xamp.xcore.l5 xamp.w6
  if v($node) < ladder_low | v($node) > ladder_high
    let outside = outside + 1
  end
end
let in_mv = 1e3 * (v(in) - v(vbase))
let out_mv = 1e3 * (v(out) - v(vbase))
let rest_ok = abs(in_mv) lt 5 & abs(out_mv) lt 50 & outside = 0
set rest_ok = $&rest_ok
echo "rest_in_mv = $&in_mv"
echo "rest_out_mv = $&out_mv"
echo "rest_nodes_outside = $&outside"

* A failed rest check skips the analysis, whose own operating point would fall back again.
if $rest_ok
  noise v(out) idet dec 20 1 10k
  setplot noise1
  wrdata noise_density.dat onoise_spectrum
  setplot noise2
  let total = onoise_total
  if total > 0
    let vout_rms_mv = total * 1e3
    echo "unconfirmed_vout_rms_mv = $&vout_rms_mv"
  end
end
.endc
.end
