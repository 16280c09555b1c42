* ca_core feedback capacitance in each range, from the AC current into a held in

.param rangev=0

vdda vdda 0 {vdd}
vb vbase 0 0.8
vrange range 0 {rangev*vddd}
vsettle settle 0 0

* out swings 1 V AC about the rest point, in is held at the rest point and its current is read
vout out 0 dc 0.8 ac 1
vin in 0 dc 0.8 ac 0

* the well nodes float in ca_core alone; 1 TOhm to vbase gives them a DC point
rw1 w1 vbase 1e12
rw2 w2 vbase 1e12
rw3 w3 vbase 1e12
rw4 w4 vbase 1e12
rw5 w5 vbase 1e12
rw6 w6 vbase 1e12

xdut vdda 0 in out vbase range settle w1 w2 w3 w4 w5 w6 ca_core

* The operating point of the stack and ladder devices at zero bias does not converge by
* gmin or source stepping, so ngspice takes its transient operating point. The MIM units carry
* no bias dependence and the switch states follow range, so the ratio does not rest on it.

.control
let c_lo = -1
let c_hi = -1
ac lin 1 10k 10k
let c_lo = mag(i(vin)) / (2 * pi * 10e3)
set lo_pf = $&c_lo
alterparam rangev = 1
reset
ac lin 1 10k 10k
let c_hi = mag(i(vin)) / (2 * pi * 10e3)
set hi_pf = $&c_hi
let lo = $lo_pf
let hi = $hi_pf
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
