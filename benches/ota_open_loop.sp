* ca_ota open-loop DC gain at vout 0.80, 0.55 and 0.30 V, loaded by the core
* A bench servo holds vout at each level through a 1e9 H inductor, and the AC test signal enters
* at inn through 1 F. The core's DC path (stack, well ladder and well diodes) hangs from dc_buf's
* output and not from out. The DC conductance of what does sit on out is measured in a second
* pass and folded into the gain.
.param vtarget=0.80

* pass 0 simulates the loop, pass 1 the core's DC elements
* Each pass leaves the other's devices out, because together they found no operating point at
* slow_cold although each converges alone.
.param pass=0

* ground on vbase, as in the other small-signal decks
vss vss 0 dc -0.8

vdda vdda vss {vdd}
vmeas vdda vdda_ota 0
iref vdda iref 0.5u
xbias vdda vss iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc vss 1meg
rbr ibr vss 1meg

xloop vdda_ota vss vbn vcn vbp vcp out drive servo_loop
xelements vdda vss near vbn core_elements

* loop: servo, test signal, and the four inner Cf units (0.6 pC range) and C_S as load
.subckt servo_loop vdda vss vbn vcn vbp vcp out drive
.if (pass == 0)
bservo servo 0 v = v(out) + 0.8 - {vtarget}
lservo servo drive 1e9
cinject drive inject 1
vinject inject 0 dc 0 ac 1
iprobe 0 out dc 0 ac 0
xota vdda vss 0 drive out vbn vcn vbp vcp ca_ota
xcf1 out drive cap_cmim w=14.8u l=14.8u
xcf2 out drive cap_cmim w=14.8u l=14.8u
xcf3 out drive cap_cmim w=14.8u l=14.8u
xcf4 out drive cap_cmim w=14.8u l=14.8u
vcs cs0 vss 0.25
rcs cs0 cs 1k
xcs1 out cs cap_cmim w=14.8u l=14.8u
xcs2 out cs cap_cmim w=14.8u l=14.8u
xcs3 out cs cap_cmim w=14.8u l=14.8u
.endif
.ends servo_loop

* The DC elements on out, each alone with its far end held: the open range switch to z, the open
* settle device to t, and dc_buf, whose input gate sits on out. Sizes as in ca_core.
.subckt core_elements vdda vss near vbn
.if (pass == 1)
bprobe probe 0 v = {vtarget} - 0.8
vprobe probe near dc 0 ac 1
xrange_n 0 vss near vss sg13_lv_nmos w=2u l=0.13u
xrange_p 0 vdda near vdda sg13_lv_pmos w=2u l=0.13u
xsettle 0 vdda near 0 sg13_lv_pmos w=1u l=0.13u
xbuf vdda vss near outb vbn dc_buf
.endif
.ends core_elements

.control
* Figures are carried in shell variables because every analysis starts a new plot. A level prints
* nothing when its operating point misses the target. The figures go out under unconfirmed names,
* since only the log shows ngspice's transient fallback, and akepyr_meas.post confirms them.
foreach level 0.80 0.55 0.30
  echo "operating_point_section = $level"
  alterparam vtarget = $level

  * core bound
  alterparam pass = 1
  reset
  option abstol=1e-16
  ac lin 1 0.1 0.1
  let g_core = abs(real(i(v.xelements.vprobe)))
  set g_core_s = $&g_core

  * loop operating point and gain
  alterparam pass = 0
  reset
  * The loop has no fA node (the servo holds inn), and at 1e-16 the thin-oxide gate currents'
  * round-off kept Newton from settling at slow_cold. 1e-12 is 1e-6 of its smallest branch current.
  option abstol=1e-12
  op
  let vo = v(out) - v(vss)
  set vo_s = $&vo
  let idd_ua = i(vmeas) * 1e6
  set idd_s = $&idd_ua
  ac lin 1 0.1 0.1
  let a = mag(v(out) / v(drive))
  set a_s = $&a

  * OTA output conductance, with inn held by the 1 F
  alter @v.xloop.vinject[acmag] = 0
  alter @i.xloop.iprobe[acmag] = 1
  ac lin 1 0.1 0.1
  let g_ota = real(1 / v(out))
  let share = $g_core_s / g_ota
  let gain = db($a_s * g_ota / (g_ota + $g_core_s))

  if abs($vo_s - $level) < 0.005
    if $level = 0.80
      echo "unconfirmed_gain_high_db = $&gain"
      echo "unconfirmed_core_share_high = $&share"
    end
    if $level = 0.55
      let g_ota_ns = g_ota * 1e9
      let g_core_ns = $g_core_s * 1e9
      echo "unconfirmed_gain_mid_db = $&gain"
      echo "unconfirmed_core_share_mid = $&share"
      echo "unconfirmed_g_ota_mid_ns = $&g_ota_ns"
      echo "unconfirmed_g_core_mid_ns = $&g_core_ns"
      echo "unconfirmed_idd_ua = $idd_s"
    end
    if $level = 0.30
      echo "unconfirmed_gain_low_db = $&gain"
      echo "unconfirmed_core_share_low = $&share"
    end
  end
end
.endc
.end
