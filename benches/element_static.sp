ca_core stack element voltages at full swing, static and 10 us after the step
.include $ROOT/spice/charge_amp.spice

* full swing of the corner
* The swing is set by the bank's cap corner (0.45 V at typ, 0.50 V at bcs, 0.41 V at wcs). Every
* corner pairs its cap corner with one supply, so the deck reads the corner from vdd.
.param swing={vdd < 1.14 ? 0.41 : (vdd > 1.26 ? 0.50 : 0.45)}

* At slow_cold the split takes about 300 s per time constant to settle after the step, so rest
* is held for 500 s and full swing for 3000 s. The reading windows are written out in the control
* block, because $& gives only six digits.
.param t_ramp=20u t_edge=1u t_step=500
.csparam swing={swing}

* supply, vbase and the amplifier input
* Every source starts at 0 V and ramps with the supply, so the transient starts from the
* all-zero operating point and no POhm node is solved at DC.
vdda vdda 0 dc 0 pwl(0 0 {t_ramp} {vdd})
vb vb0 0 dc 0 pwl(0 0 {t_ramp} 0.8)
rb vb0 vbase 1k
vin in0 0 dc 0 pwl(0 0 {t_ramp} 0.8)
rin in0 in 1k

* out from rest down by the full swing
vout out0 0 dc 0 pwl(0 0 {t_ramp} 0.8 {t_step} 0.8 {t_step + t_edge} {0.8 - swing})
rout out0 out 1k

* 0.6 pC range, settle T open
vrange range 0 dc 0
vsettle settle 0 dc 0

xcore vdda 0 in out outb vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells

* bias and dc_buf, which drives the DC path's top from out
iref vdda iref dc 0 pwl(0 0 {t_ramp} 0.5u)
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc 0 1meg
rbr ibr 0 1meg
xbuf vdda 0 out outb vbn dc_buf

* Gear, unlike the amplifier decks: with nothing but sources around the core the time step stays
* long, and trapezoidal integration rang in the current of the 1 kOhm source on in.
.options method=gear

.control
save out outb in vbase i(vin) xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5
save xcore.m1 xcore.m2 xcore.m3 xcore.m4 xcore.m5 xcore.m6 w1 w2 w3 w4 w5 w6
save xcore.l1 xcore.l2 xcore.l3 xcore.l4 xcore.l5
tran 1u 3500 0 2

* stack elements, ladder elements and each stack middle node against its well
let e1 = abs(v(outb) - v(xcore.s1))
let e2 = abs(v(xcore.s1) - v(xcore.s2))
let e3 = abs(v(xcore.s2) - v(xcore.s3))
let e4 = abs(v(xcore.s3) - v(xcore.s4))
let e5 = abs(v(xcore.s4) - v(xcore.s5))
let e6 = abs(v(xcore.s5) - v(in))
let l1 = abs(v(outb) - v(xcore.l1))
let l2 = abs(v(xcore.l1) - v(xcore.l2))
let l3 = abs(v(xcore.l2) - v(xcore.l3))
let l4 = abs(v(xcore.l3) - v(xcore.l4))
let l5 = abs(v(xcore.l4) - v(xcore.l5))
let l6 = abs(v(xcore.l5) - v(vbase))
let o1 = abs(v(xcore.m1) - v(w1))
let o2 = abs(v(xcore.m2) - v(w2))
let o3 = abs(v(xcore.m3) - v(w3))
let o4 = abs(v(xcore.m4) - v(w4))
let o5 = abs(v(xcore.m5) - v(w5))
let o6 = abs(v(xcore.m6) - v(w6))
let drawn = -1e12 * i(vin)

* At slow_cold the POhm nodes wander by up to 10 mV over a window of time points, so static
* values are means over a window. Every element must agree within 3 mV between two windows, at
* rest (100 to 200 s and 400 to 500 s) and at full swing (500 to 1000 s and 2000 to 3000 s after
* the step), or the figures that depend on it are not printed. A failed measure keeps its old
* value, hence the -1s.
set rest_ok = 1
set static_ok = 1
set rest_mv = 0
set early_mv = 0
set static_mv = 0
set peak_mv = 0
set offset_mv = 0
foreach k 1 2 3 4 5 6
  let a = -1
  let b = -1
  meas tran a avg e$k from=100 to=200
  meas tran b avg e$k from=400 to=500
  if a < 0 | b < 0 | abs(a - b) > 3e-3
    set rest_ok = 0
  end
  let b_mv = 1e3 * b
  if b_mv > $rest_mv
    set rest_mv = $&b_mv
  end

  let a = -1
  meas tran a find e$k at=500.000011
  if a < 0
    set rest_ok = 0
  end
  let a_mv = 1e3 * a
  if a_mv > $early_mv
    set early_mv = $&a_mv
  end

  let a = -1
  let b = -1
  meas tran a avg e$k from=1000 to=1500
  meas tran b avg e$k from=2500 to=3500
  if a < 0 | b < 0 | abs(a - b) > 3e-3
    set static_ok = 0
  end
  let b_mv = 1e3 * b
  set elem_$k = $&b_mv
  if b_mv > $static_mv
    set static_mv = $&b_mv
  end

  let b = -1
  meas tran b max e$k from=2500 to=3500
  if b < 0
    set static_ok = 0
  end
  let b_mv = 1e3 * b
  if b_mv > $peak_mv
    set peak_mv = $&b_mv
  end

  let b = -1
  meas tran b avg l$k from=2500 to=3500
  if b < 0
    set static_ok = 0
  end
  let b_mv = 1e3 * b
  set ladder_$k = $&b_mv

  let b = -1
  meas tran b avg o$k from=2500 to=3500
  if b < 0
    set static_ok = 0
  end
  let b_mv = 1e3 * b
  if b_mv > $offset_mv
    set offset_mv = $&b_mv
  end
end

let c = 1e30
meas tran c avg drawn from=2500 to=3500
if c > 1e29
  set static_ok = 0
end

let swing_mv = 1e3 * swing
echo "swing_mv = $&swing_mv"
if $rest_ok = 1
  echo "rest_max_mv = $rest_mv"
  echo "elem_10us_mv = $early_mv"
end
if $static_ok = 1
  echo "elem_max_mv = $static_mv"
  echo "elem_peak_mv = $peak_mv"
  echo "elem1_mv = $elem_1"
  echo "elem2_mv = $elem_2"
  echo "elem3_mv = $elem_3"
  echo "elem4_mv = $elem_4"
  echo "elem5_mv = $elem_5"
  echo "elem6_mv = $elem_6"
  echo "ladder1_mv = $ladder_1"
  echo "ladder2_mv = $ladder_2"
  echo "ladder3_mv = $ladder_3"
  echo "ladder4_mv = $ladder_4"
  echo "ladder5_mv = $ladder_5"
  echo "ladder6_mv = $ladder_6"
  echo "well_offset_max_mv = $offset_mv"
  echo "stack_pa = $&c"
end
.endc
.end
