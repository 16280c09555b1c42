* Charge-amplifier harness: bias, bench levels, controls and the C_S load around charge_amp.
* In a transient every source starts at 0 V and ramps over 20 us, so the operating point at t = 0
* is the trivial one. The POhm nodes of the stack have no operating point that ngspice finds
* directly at every corner (see the failure log), so settle is held high until t_open and the
* rest point is the one the settle T leaves, as on the chip after power-up. The closed T takes
* about 43 us per time constant on 5.9 pF at slow_cold, hence 230 us after the ramp.
* The ramp takes 150 us, because the closed T charges the detector at only 5 to 10 V/ms. With a
* 20 us ramp the OTA sat at its rail until in caught up, then out fell by 0.4 V at once, and some
* mismatch samples stopped there with 'timestep too small' at a well diode (xdw1). ngspice takes a source's
* DC value for the transient's operating point, so every deck sets dcop: 0 for a transient,
* whose operating point is then all zero, and 1 for a small-signal bench, which gets the rest
* levels with settle low.
.include $ROOT/spice/charge_amp.spice
.param t_ramp=150u t_open=380u rangev=0

* ground on vbase in a small-signal deck
* Every node voltage carries a round-off of about 1e-16 of its value, and the kit's gate and
* junction resistors turn that into aA-level errors at nodes that see only the 1e-15 S PSP floor,
* so Newton could not settle the stack near 0.8 V. With ground at vbase those nodes sit within
* a few mV of 0 V. Transient decks keep ground on vssa through 1 mOhm, because a 0 V source there
* stopped every supply ramp (its branch current crosses zero, where its tolerance is abstol).
.if (dcop == 1)
vss vss 0 dc -0.8
.else
rss vss 0 1m
.endif

vdda vdda vss dc {dcop*vdd} pwl(0 0 {t_ramp} {vdd})
iref vdda iref dc {dcop*0.5u} pwl(0 0 {t_ramp} 0.5u)
xbias vdda vss iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc vss 1meg
rbr ibr vss 1meg

* vbase and controls through 1 kOhm
vb vb0 vss dc {dcop*0.8} pwl(0 0 {t_ramp} 0.8)
rb vb0 vbase 1k
vrange range0 vss dc {dcop*rangev*vddd} pwl(0 0 {t_ramp} {rangev*vddd})
rrange range0 range 1k
vsettle settle0 vss dc 0 pwl(0 0 {t_ramp} {vddd} {t_open} {vddd} {t_open+2n} 0)
rsettle settle0 settle 1k

xamp vdda vss in out vbase range settle vbn vcn vbp vcp charge_amp
cdet in vss 20p

* C_S load, its far plate at vrst
vcs cs0 vss dc {dcop*0.25} pwl(0 0 {t_ramp} 0.25)
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u
