* charge_amp loop gain in each range, vout loaded by C_S and unloaded, AC at the rest point
* The loop is broken for AC only: a source with dc 0 between the core's in and the OTA's inn
* keeps the loop closed at DC, so the operating point is the rest point of the noise bench, and
* T = -V(in) / V(inn). The gate on inn has no conductance and the 20 pF detector holds in, so
* the voltage injection needs no correction.
.include $ROOT/spice/charge_amp.spice
.param rangev=0 csload=1

* ground on vbase, as in the other small-signal decks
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

* amplifier with the injection between in and inn
xota vdda vss vbase inn out vbn vcn vbp vcp ca_ota
xbuf vdda vss out outb vbn dc_buf
xcore vdda vss in out outb vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells vss vbase w1 w2 w3 w4 w5 w6 ca_core_wells
cdet in vss 20p
vinj inn in dc 0 ac 1

* C_S, switched in by the load parameter (1 in, 1e-12 out), its far plate at vrst
vcs cs0 vss dc 0.25
rcs cs0 cs 1k
xcs1 out csl cap_cmim w=14.8u l=14.8u
xcs2 out csl cap_cmim w=14.8u l=14.8u
xcs3 out csl cap_cmim w=14.8u l=14.8u
rcsl csl cs {1/csload - 1 + 1m}

.control
option
save in inn out outb vbase xcore.m1 xcore.s1 xcore.m2 xcore.s2 xcore.m3 xcore.s3 xcore.m4 xcore.s4
+ xcore.m5 xcore.s5 xcore.m6 w1 xcore.l1 w2 xcore.l2 w3 xcore.l3 w4 xcore.l4 w5 xcore.l5 w6

* Each run's operating point has its own section of the log, so a transient fallback voids only
* that run's margin; akepyr_meas.post confirms the figures. The rest check is the noise bench's.
foreach range 0 1
  foreach load 1 1e-12
    set tag = open
    if $load = 1
      set tag = cs
    end
    echo "operating_point_section = $range $tag"
    alterparam rangev = $range
    alterparam csload = $load
    reset
    op
    let stack_low = min(v(in), v(outb)) - 5m
    let stack_high = max(v(in), v(outb)) + 5m
    let ladder_low = min(v(outb), v(vbase)) - 10m
    let ladder_high = max(v(outb), v(vbase)) + 10m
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
    let in_mv = 1e3 * (v(in) - v(vbase))
    let out_mv = 1e3 * (v(out) - v(vbase))
    let rest_ok = abs(in_mv) lt 5 & abs(out_mv) lt 50 & outside = 0
    set rest_ok = $&rest_ok
    echo "rest_out_mv = $&out_mv"
    echo "rest_nodes_outside = $&outside"

    * A failed rest check skips the analysis, whose own operating point would fall back again.
    if $rest_ok
      ac dec 50 1k 100meg
      let loop_mag = mag(-v(in) / v(inn))
      let loop_deg = 180 / pi * cph(-v(in) / v(inn))
      let fc = -1
      let phase_c = 1e9
      meas ac fc when loop_mag=1 fall=1
      meas ac phase_c find loop_deg at=fc
      if fc > 0 & phase_c < 1e8
        let pm = 180 + phase_c
        let fc_khz = fc / 1e3
        if $range = 0
          echo "unconfirmed_pm_lo_deg = $&pm"
          echo "unconfirmed_fc_lo_khz = $&fc_khz"
        else
          echo "unconfirmed_pm_hi_deg = $&pm"
          echo "unconfirmed_fc_hi_khz = $&fc_khz"
        end
      end
    end
  end
end
.endc
.end
