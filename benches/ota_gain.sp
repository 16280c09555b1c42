* ca_ota open-loop DC gain over the output window, with its real load
* The loop is opened at inn: a DC sweep of inn (and of in, the same net) gives vout against vinn, and the
* slope at each output level is the gain with the stack, the switches and C_S all in place.

.include $ROOT/spice/charge_amp.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmeas vdda vdda_ota 0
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

* OTA, inn swept through an ammeter for its gate current
vinn drive 0 0.8
vig drive inn 0
xota vdda_ota 0 vbase inn out vbn vcn vbp vcp ca_ota
xcore vdda 0 drive out vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells
cdet drive 0 20p

* C_S to a 0.25 V node
vcs cs0 0 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u

.control
save out drive i(vmeas) i(vig)
let gain_mid_db = -1
let gain_low_db = -1
let gain_high_db = -1
let idd_ua = -1
let ig_inn_fa = 0

* coarse sweep to find the input that puts vout mid-window
let vc = -1
dc vinn 0.77 0.83 0.0002
meas dc vc find v(drive) when v(out)=0.55

if vc > 0
  let a = vc - 0.002
  let b = vc + 0.002
  dc vinn $&a $&b 1e-6
  let g = -deriv(v(out))
  let gmid = -1
  let glow = -1
  let ghigh = -1
  meas dc gmid find g when v(out)=0.55
  meas dc glow find g when v(out)=0.30
  meas dc ghigh find g when v(out)=0.80
  if gmid > 0
    let gain_mid_db = db(gmid)
  end
  if glow > 0
    let gain_low_db = db(glow)
  end
  if ghigh > 0
    let gain_high_db = db(ghigh)
  end

  * supply and inn gate current from a transient at mid-window
  let vm = -1
  meas dc vm find v(drive) when v(out)=0.55
  alter vinn $&vm
  tran 1u 200u
  let ia = 1
  let ig = 1
  meas tran ia avg i(vmeas) from=150u to=200u
  meas tran ig avg i(vig) from=150u to=200u
  if ia < 1
    let idd_ua = ia * 1e6
  end
  if ig < 1
    let ig_inn_fa = ig * 1e15
  end
end

echo "gain_mid_db = $&gain_mid_db"
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
echo "idd_ua = $&idd_ua"
echo "ig_inn_fa = $&ig_inn_fa"
.endc
.end
