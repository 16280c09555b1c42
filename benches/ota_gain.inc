* ca_ota open-loop DC gain at the levels first_level to last_level of 0.80, 0.55 and 0.30 V
* A bench servo holds vout at each level through a 1e9 H inductor, so the operating point has vout
* where we want it; the AC test signal enters at inn through 1 F, and the gain is v(out)/v(inn)
* at 0.1 Hz with the stack, the switches and C_S all in place.
.param vtarget=0.55

.include $ROOT/spice/charge_amp.spice

* ground on vbase
* Node voltages carry a round-off of about 1e-16 of their value, which kept Newton from settling
* the stack's POhm nodes near 0.8 V, so ground sits at vbase and vssa at -0.8 V.
vss vss 0 dc -0.8

vdda vdda vss {vdd}
vddd vddd vss {vddd}
vmeas vdda vdda_ota 0
iref vdda iref 0.5u
xbias vdda vss iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc vss 1meg
rbr ibr vss 1meg

* vbase and controls
vb vb0 vss 0.8
rb vb0 vbase 1k
vrange range0 vss 0
rrange range0 range 1k
vsettle settle0 vss 0
rsettle settle0 settle 1k

* OTA, inn through an ammeter for its gate current
bservo servo 0 v = v(out) + 0.8 - {vtarget}
lservo servo drive 1e9
cinject drive inject 1
vinject inject 0 dc 0 ac 1
vig drive inn 0
xota vdda_ota vss vbase inn out vbn vcn vbp vcp ca_ota
xcore vdda vss drive out vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells vss vbase w1 w2 w3 w4 w5 w6 ca_core_wells

* The stack and the well ladder are chains of POhm nodes that Newton cannot place from a cold
* start; starting them at vbase lets source stepping find the operating point.
.nodeset v(xcore.m1)=0 v(w1)=0 v(xcore.m2)=0 v(w2)=0 v(xcore.m3)=0 v(w3)=0
+ v(xcore.m4)=0 v(w4)=0 v(xcore.m5)=0 v(w5)=0 v(xcore.m6)=0 v(w6)=0 v(xcore.s1)=0
+ v(xcore.l1)=0 v(xcore.s2)=0 v(xcore.l2)=0 v(xcore.s3)=0 v(xcore.l3)=0
+ v(xcore.s4)=0 v(xcore.l4)=0 v(xcore.s5)=0 v(xcore.l5)=0 v(xcore.t)=0
cdet drive vss 20p

* C_S to a 0.25 V node
vcs cs0 vss 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u

.control
save out drive vbase i(vmeas) i(vig) xcore.m1 xcore.s1 xcore.m2 xcore.s2 xcore.m3 xcore.s3 xcore.m4
+ xcore.s4 xcore.m5 xcore.s5 xcore.m6 w1 xcore.l1 w2 xcore.l2 w3 xcore.l3 w4 xcore.l4 w5 xcore.l5 w6

* Figures are carried in shell variables because every analysis starts a new plot. A level
* prints nothing when its operating point misses the target, when drive strays from vbase, or when
* a stack node leaves the span between its ends by more than 5 mV (a ladder node by more than
* 10 mV, since the well diodes pull the ladder down at fast_hot). The figures go out
* under unconfirmed names, since only the log shows ngspice's transient fallback, and
* akepyr_meas.post confirms them.
* The rest level has a deck of its own, because at slow_cold only it has a DC operating point and
* ngspice's errors at the other levels void the whole run. Each level's operating point still gets
* its own section of the log, so a fallback voids only that level's figures.
set level_index = 0
foreach level 0.80 0.55 0.30
  let next_index = $level_index + 1
  set level_index = $&next_index
  if $level_index >= first_level & $level_index <= last_level
    echo "operating_point_section = $level"
    alterparam vtarget = $level
    reset
    op
    let vo = v(out) - v(vss)
    let stack_low = min(v(out), v(drive)) - 5m
    let stack_high = max(v(out), v(drive)) + 5m
    let ladder_low = min(v(out), v(vbase)) - 10m
    let ladder_high = max(v(out), v(vbase)) + 10m
    let outside = 0
    foreach node xcore.m1 xcore.s1 xcore.m2 xcore.s2 xcore.m3 xcore.s3 xcore.m4 xcore.s4 xcore.m5 xcore.s5 xcore.m6
      if v($node) < stack_low | v($node) > stack_high
        let outside = outside + 1
      end
    end
    foreach node w1 xcore.l1 w2 xcore.l2 w3 xcore.l3 w4 xcore.l4 w5 xcore.l5 w6
      if v($node) < ladder_low | v($node) > ladder_high
        let outside = outside + 1
      end
    end
    let rest_ok = abs(v(drive) - v(vbase)) lt 5m & outside = 0
    set rest_ok = $&rest_ok
    echo "rest_nodes_outside = $&outside"
    let idd_ua = i(vmeas) * 1e6
    let ig_inn_fa = i(vig) * 1e15
    set vo_s = $&vo
    set idd_s = $&idd_ua
    set ig_s = $&ig_inn_fa
    ac lin 1 0.1 0.1
    let g = db(mag(v(out) / v(drive)))
    if abs($vo_s - $level) < 0.005 & $rest_ok
      if $level = 0.55
        echo "unconfirmed_gain_mid_db = $&g"
        echo "unconfirmed_idd_ua = $idd_s"
        echo "unconfirmed_ig_inn_fa = $ig_s"
      end
      if $level = 0.30
        echo "unconfirmed_gain_low_db = $&g"
      end
      if $level = 0.80
        echo "unconfirmed_gain_high_db = $&g"
      end
    end
  end
end
.endc
