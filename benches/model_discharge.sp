* charge_amp discharge of C_F through the DC path after a full-scale step, 0.6 pC range

* The transient starts from the rest operating point, as the noise deck's does. The ramped start
* of amp.inc needs steps of about 1e-17 s at a well diode during the supply ramp, which only a
* largest step of 1 us allows (ngspice ties its smallest step to the largest), and 0.5 s at 1 us
* steps is far too long, so this harness has steady sources and ground on vbase.
.include $ROOT/spice/charge_amp.spice
.param rangev=0 iamp={60n*(1+3*rangev)}

vss vss 0 dc -0.8
vdda vdda vss dc {vdd}
iref vdda iref dc 0.5u
xbias vdda vss iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc vss 1meg
rbr ibr vss 1meg
vb vb0 vss dc 0.8
rb vb0 vbase 1k
vrange range0 vss dc {rangev*vddd}
rrange range0 range 1k
vsettle settle0 vss dc 0
rsettle settle0 settle 1k
xamp vdda vss in out vbase range settle vbn vcn vbp vcp charge_amp
cdet in vss 20p
vcs cs0 vss dc 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u

* full scale in 10 us from 20 us, held for 0.5 s, then three steps back of a quarter each, every
* one 10 us long like the first and held for 0.1 s
.param first=0.53 hold=0.1
idet 0 in pulse(0 {iamp} 20u 1u 1u 9u 1)
iback1 in 0 pulse(0 {iamp/4} {first} 1u 1u 9u 1)
iback2 in 0 pulse(0 {iamp/4} {first+hold} 1u 1u 9u 1)
iback3 in 0 pulse(0 {iamp/4} {first+2*hold} 1u 1u 9u 1)

* trapezoidal, as in the droop deck: gear stalls on the POhm nodes once the loop has settled
.options method=trap

* The configuration's abstol of 1e-16 stays, which is also the finest stack current a hold can
* resolve, so scripts/model.py reads a weaker rate as 0. The run takes about 60 CPU s at fast_hot,
* 10 s at slow_cold and 3 s at typ.

.control
save out in
tran 1u 0.83 0 1m
option
wrdata discharge.dat v(out) v(in)
let pre = 1
let pre_in = 1
let top = 1
let late = 1
meas tran pre find v(out) at=19u
meas tran pre_in find v(in) at=19u
meas tran top find v(out) at=42u
meas tran late find v(out) at=0.52
let swing_mv = 1e3 * (top - pre)
let drop_mv = 1e3 * (late - top)
* akepyr_meas.post confirms the figures from the log, as for the noise deck's operating point;
* the rest check is the noise deck's: in within 5 mV of vbase and out within the baseline limit,
* 50 mV (dc_buf's offset puts the rest up to 13 mV below vbase at fast_hot)
let rest_mv = 1e3 * pre
let rest_in_mv = 1e3 * pre_in
if abs(rest_in_mv) < 5 & abs(rest_mv) < 50 & abs(swing_mv) > 100
  echo "unconfirmed_discharge_rest_mv = $&rest_mv"
  echo "unconfirmed_discharge_swing_mv = $&swing_mv"
  echo "unconfirmed_discharge_drop_mv = $&drop_mv"
end
.endc
.end
