* charge_amp output noise, 0.6 pC range, 1 Hz to 10 kHz

.param dcop=1
.include $ROOT/benches/amp.inc
idet 0 in dc 0 ac 1

* The stack and the well ladder are chains of POhm nodes that Newton cannot place from a cold
* start; starting them at vbase lets source stepping find the operating point.
.nodeset v(xamp.xcore.m1)=0.8 v(xamp.w1)=0.8 v(xamp.xcore.m2)=0.8 v(xamp.w2)=0.8
+ v(xamp.xcore.m3)=0.8 v(xamp.w3)=0.8 v(xamp.xcore.m4)=0.8 v(xamp.w4)=0.8 v(xamp.xcore.m5)=0.8
+ v(xamp.w5)=0.8 v(xamp.xcore.m6)=0.8 v(xamp.w6)=0.8 v(xamp.xcore.s1)=0.8 v(xamp.xcore.l1)=0.8
+ v(xamp.xcore.s2)=0.8 v(xamp.xcore.l2)=0.8 v(xamp.xcore.s3)=0.8 v(xamp.xcore.l3)=0.8
+ v(xamp.xcore.s4)=0.8 v(xamp.xcore.l4)=0.8 v(xamp.xcore.s5)=0.8 v(xamp.xcore.l5)=0.8
+ v(xamp.xcore.t)=0.8

.control
* ngspice falls back to a transient operating point when Newton fails, and that one can leave
* the amplifier far from rest; a figure is printed only when in and out rest near vbase.
op
let rest_ok = abs(v(in) - 0.8) lt 0.05 & abs(v(out) - 0.8) lt 0.05
set rest_ok = $&rest_ok
noise v(out) idet dec 20 1 10k
setplot noise2
let total = onoise_total
if $rest_ok & total > 0
  let vout_rms_mv = total * 1e3
  echo "vout_rms_mv = $&vout_rms_mv"
end
.endc
.end
