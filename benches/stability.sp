* charge_amp loop gain in each range, vout loaded by C_S and unloaded
* The loop is broken at the OTA's inn gate by a 1e9 H inductor that holds the DC point and opens the loop
* for the AC analysis, and the test signal enters through a 1 F capacitor.
.param rangev=0 csload=1

.include $ROOT/spice/charge_amp.spice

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

* loop break at inn
lbreak in inn 1e9
cinject inn inject 1
vinject inject 0 dc 0 ac 1

xota vdda 0 vbase inn out vbn vcn vbp vcp ca_ota
xcore vdda 0 in out vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells

* The stack and the well ladder are chains of POhm nodes that Newton cannot place from a cold
* start; starting them at vbase lets source stepping find the operating point.
.nodeset v(xcore.m1)=0.8 v(w1)=0.8 v(xcore.m2)=0.8 v(w2)=0.8 v(xcore.m3)=0.8 v(w3)=0.8
+ v(xcore.m4)=0.8 v(w4)=0.8 v(xcore.m5)=0.8 v(w5)=0.8 v(xcore.m6)=0.8 v(w6)=0.8 v(xcore.s1)=0.8
+ v(xcore.l1)=0.8 v(xcore.s2)=0.8 v(xcore.l2)=0.8 v(xcore.s3)=0.8 v(xcore.l3)=0.8
+ v(xcore.s4)=0.8 v(xcore.l4)=0.8 v(xcore.s5)=0.8 v(xcore.l5)=0.8 v(xcore.t)=0.8
cdet in 0 20p

* C_S, switched in by the load parameter (1 in, 1e-12 out)
vcs cs0 0 0.25
rcs cs0 cs 1k
xcs1 out csl cap_cmim w=14.8u l=14.8u
xcs2 out csl cap_cmim w=14.8u l=14.8u
xcs3 out csl cap_cmim w=14.8u l=14.8u
rcsl csl cs {1/csload - 1 + 1m}

.control
save in inn out

* Margins are carried in shell variables because every ac starts a new plot. A case whose
* crossover cannot be found prints nothing, so the run gives no value.
set printed = ""
foreach range 0 1
  foreach load 1 1e-12
    alterparam rangev = $range
    alterparam csload = $load
    reset
    ac dec 40 10 100meg
    let t = -v(in) / v(inn)
    let tdb = db(t)
    let tph = cph(t) * 180 / pi
    let pm = -1000
    meas ac pm find tph when tdb=0
    if pm > -1000
      let margin = pm + 180
      if $range = 0
        echo "pm_lo_deg = $&margin"
      else
        echo "pm_hi_deg = $&margin"
      end
    end
  end
end
.endc
.end
