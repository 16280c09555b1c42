comparator trip error at mid level, for its spread in mismatch

.param tclk=3.125u t0={64*tclk} slope=566 t_ramp=20u
* abstol as in comp_trip, which has no amplifier input node either
.options method=gear reltol=1e-4 abstol=1e-15

* the comp_trip leg at d = 200 mV, alone
vsup vdda 0 pwl(0 0 {t_ramp} {vdd})
vlevel lv 0 pwl(0 0 {t_ramp} 0.6)
vvbase nbase 0 pwl(0 0 {t_ramp} 0.8)
vvrst nrst 0 pwl(0 0 {t_ramp} 0.25)
vramp nramp 0 pwl(0 0 {t_ramp} 0.25 {t0} 0.25 650u {0.25+slope*(650u-t0)})
vaz naz 0 pwl(0 0 {t_ramp} {vddd} {61*tclk} {vddd} {61*tclk+2n} 0)
vsel nsel 0 pwl(0 0 {62*tclk} 0 {62*tclk+2n} {vddd})
rout lv vout 1k
rbase nbase vbase 1k
rrst nrst vrst 1k
rramp nramp ramp 1k
raz naz az 1k
rsel nsel sel 1k
ibc ibc 0 pwl(0 0 {t_ramp} 0.5u)
xdut vdda 0 vout vbase ramp vrst az sel comp ibc comparator
cload comp 0 5f
vhalf nhalf 0 {vddd/2}

.control
save v(comp) v(ramp) v(nhalf) v(xdut.x)
tran 0.1u 650u 0 0.5u

let half = v(nhalf)[0]
meas tran low0 find v(comp) at=199u
meas tran tc when v(comp)=v(nhalf) rise=1 td=200u
meas tran vtrip find v(ramp) at=tc
meas tran vbegin find v(ramp) at=199u
let err = (vtrip - vbegin - 0.2)*1e3

* referred to X through the sample step, X's own gain from S (0.45 nominal)
meas tran xreset find v(xdut.x) at=190u
meas tran xsample find v(xdut.x) at=199u
let gain_x = (xsample - xreset)/0.2
let err_x = err*gain_x
if low0 < half
  echo "trip_err_mv = $&err"
  echo "gain_x = $&gain_x"
  echo "trip_err_x_mv = $&err_x"
else
  echo "comp already high at ramp start"
end
.endc
.end
