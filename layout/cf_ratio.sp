* ca_core feedback capacitance in each range, from the charge into a held in for a step on out

.param rangev=0

* Every source ramps from 0 over 20 us, so the operating point at t = 0 is the all-zero one; the
* POhm stack and ladder nodes have no operating point that ngspice finds at slow_cold.
vdda vdda 0 pwl(0 0 20u {vdd})
vb vbase 0 pwl(0 0 20u 0.8)
vrange range 0 pwl(0 0 20u {rangev*vddd})
vsettle settle 0 0

* out steps down by 0.1 V at 50 us; in is held and its charge is read
vout out 0 pwl(0 0 20u 0.8 50u 0.8 51u 0.7)
vin in 0 pwl(0 0 20u 0.8)

* the DC path's top follows out through dc_buf, so it is tied to out here
xdut vdda 0 in out out vbase range settle w1 w2 w3 w4 w5 w6 ca_core
.include $ROOT/spice/charge_amp.spice
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells

.options method=gear

.control
save i(vin)
foreach range 0 1
  if $range = 1
    alterparam rangev = 1
    reset
  end
  tran 0.1u 60u 0 0.2u
  let q = -1
  meas tran q integ i(vin) from=45u to=60u
  let c = abs(q) / 0.1
  set c_$range = $&c
end

let lo = $c_0
let hi = $c_1
let ratio = -1
if lo > 0
  let ratio = hi / lo
end
let lo_pf = lo * 1e12
let hi_pf = hi * 1e12
echo "c_lo_pf = $&lo_pf"
echo "c_hi_pf = $&hi_pf"
echo "ratio = $&ratio"
.endc
.end
