* charge_amp loop gain in each range from a transient, vout loaded by C_S and unloaded
* The POhm nodes of the stack and the ladder have no DC operating point at slow_cold, so the loop
* gain comes from a transient that starts from ramped sources, as in the transient harness. Tones
* injected between the core's in and the OTA's inn give T = -V(in) / V(inn) at each tone (voltage
* injection, worked out by akepyr_meas.loop). The 20 pF detector keeps the impedance on the in
* side far below the gate's, so the estimate holds.
.include $ROOT/spice/charge_amp.spice

* Settle stays high for 230 us, not the harness's 40 us. The settle T's thick-oxide device charges
* the detector's 20 pF at about 10 V/ms, so in reaches vbase at about 100 us at typ and 170 us at
* slow_cold (runs with settle held high), and at 60 us the output was still at the rail.
.param t_ramp=20u t_open=250u rangev=0 csload=1

* tones at odd multiples of f0, measured over one period of f0 from t_window
* The tones run from 30 us on. In a run without tones and with settle held high, Newton failed to
* converge on the POhm nodes at nearly every step once the loop had settled (1.6 million iterations
* from 100 to 150 us at typ). With the tones running, a 5 ns step takes about three.
.param f0=20k a_tone=0.15m t_tones=30u t_window=270u
.param t_stop={t_window + 1/f0}
.csparam f0={f0}
.csparam t_window={t_window}
.csparam t_save={t_window - 1u}
.csparam t_stop={t_stop}

* supply, bias and bench levels, ramped from 0 as in the transient harness
vdda vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdda iref dc 0.5u pwl(0 0 {t_ramp} 0.5u)
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc 0 1meg
rbr ibr 0 1meg

vb vb0 0 dc 0.8 pwl(0 0 {t_ramp} 0.8)
rb vb0 vbase 1k
vrange range0 0 dc {rangev*vddd} pwl(0 0 {t_ramp} {rangev*vddd})
rrange range0 range 1k
vsettle settle0 0 dc 0 pwl(0 0 {t_ramp} {vddd} {t_open} {vddd} {t_open+2n} 0)
rsettle settle0 settle 1k

* amplifier with the loop broken between in and inn
xota vdda 0 vbase inn out vbn vcn vbp vcp ca_ota
xbuf vdda 0 out outb vbn dc_buf
xcore vdda 0 in out outb vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells
cdet in 0 20p

* injection, v(inn) = v(in) + the sum of the tones
vt1 inn j1 dc 0 sin(0 {a_tone} {1*f0} {t_tones})
vt3 j1 j3 dc 0 sin(0 {a_tone} {3*f0} {t_tones})
vt5 j3 j5 dc 0 sin(0 {a_tone} {5*f0} {t_tones})
vt7 j5 j7 dc 0 sin(0 {a_tone} {7*f0} {t_tones})
vt11 j7 j11 dc 0 sin(0 {a_tone} {11*f0} {t_tones})
vt15 j11 j15 dc 0 sin(0 {a_tone} {15*f0} {t_tones})
vt21 j15 j21 dc 0 sin(0 {a_tone} {21*f0} {t_tones})
vt29 j21 j29 dc 0 sin(0 {a_tone} {29*f0} {t_tones})
vt39 j29 j39 dc 0 sin(0 {a_tone} {39*f0} {t_tones})
vt53 j39 j53 dc 0 sin(0 {a_tone} {53*f0} {t_tones})
vt71 j53 j71 dc 0 sin(0 {a_tone} {71*f0} {t_tones})
vt97 j71 j97 dc 0 sin(0 {a_tone} {97*f0} {t_tones})
vt131 j97 j131 dc 0 sin(0 {a_tone} {131*f0} {t_tones})
vt177 j131 j177 dc 0 sin(0 {a_tone} {177*f0} {t_tones})
vt241 j177 j241 dc 0 sin(0 {a_tone} {241*f0} {t_tones})
vt327 j241 j327 dc 0 sin(0 {a_tone} {327*f0} {t_tones})
vt443 j327 in dc 0 sin(0 {a_tone} {443*f0} {t_tones})

* C_S, switched in by the load parameter (1 in, 1e-12 out), its far plate at vrst
vcs cs0 0 dc 0.25 pwl(0 0 {t_ramp} 0.25)
rcs cs0 cs 1k
xcs1 out csl cap_cmim w=14.8u l=14.8u
xcs2 out csl cap_cmim w=14.8u l=14.8u
xcs3 out csl cap_cmim w=14.8u l=14.8u
rcsl csl cs {1/csload - 1 + 1m}

.options method=gear reltol=1e-4

.control
save in inn
set numdgt=12

* The 5 ns step gives the top tone (8.9 MHz) 22 points a period.
echo "window $&t_window $&f0" > loop.txt
foreach range 0 1
  foreach load 1 1e-12
    alterparam rangev = $range
    alterparam csload = $load
    set tag = open
    if $load = 1
      set tag = cs
    end
    reset
    tran 5n $&t_stop $&t_save 5n
    set name = loop_r{$range}_{$tag}.dat
    wrdata $name v(in) v(inn)
    echo "run $range $tag $name" >> loop.txt
  end
end
.endc
.end
