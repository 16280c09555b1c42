* charge_amp output noise, 0.6 pC range, 1 Hz to 10 kHz

.include $ROOT/benches/amp.inc
idet 0 in dc 0 ac 1

.control
let vout_rms_mv = -1
noise v(out) idet dec 20 1 10k
setplot noise2
let total = onoise_total
if total > 0
  let vout_rms_mv = total * 1e3
end
echo "vout_rms_mv = $&vout_rms_mv"
.endc
.end
