* charge_amp output noise, 0.6 pC range, 1 Hz to 10 kHz

.include $ROOT/spice/charge_amp.spice


vdda vdda 0 {vdd}
iref vdda iref 0.5u
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc 0 1meg
rbr ibr 0 1meg

* vbase and controls
vb vb0 0 0.8
rb vb0 vbase 1k
vrange range0 0 0
rrange range0 range 1k
vsettle settle0 0 0
rsettle settle0 settle 1k

cdet in 0 20p
idet 0 in dc 0 ac 1

xamp vdda 0 in out vbase range settle vbn vcn vbp vcp charge_amp

* C_S load
vcs cs0 0 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u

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
