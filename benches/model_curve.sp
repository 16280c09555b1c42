* charge_amp transfer curve: 0.1 full scale out of in, then a staircase of 0.2 full scale into it

.param dcop=0
.include $ROOT/benches/amp.inc
.param iamp={12n*(1+3*rangev)}

* 10 us pulses, 40 us apart, from 40 us after settle opens
ineg in 0 pulse(0 {iamp/2} {t_open+40u} 1u 1u 9u 1)
ipos 0 in pulse(0 {iamp} {t_open+80u} 1u 1u 9u 40u 6)
.csparam t_open={t_open}

* trapezoidal, as in the gain deck: gear stalls on the POhm nodes once the loop has settled
.options method=trap

* abstol 1e-15 bounds the error charge on in at 1e-15 A x 1.32 ms, 1.0 uV on C_F against 1 % of
* a slow-range LSB (4.4 uV). abstol is also the truncation-error floor of every capacitor current, so with
* 0.5 us steps a pulse edge was crossed in two steps and one level of the staircase came out
* 0.26 mV off; the largest step is 0.2 us for that reason.
.options abstol=1e-15

.control
save out
let t_stop = t_open + 320u
tran 0.1u $&t_stop 0 0.2u
option

* vout 31 to 39 us after each pulse starts; step 0 is the rest before the first
let step = 0
while step le 7
  let from = t_open + 31u + step * 40u
  let to = t_open + 39u + step * 40u
  meas tran level avg v(out) from=$&from to=$&to
  echo "curve_$&step = $&level"
  let step = step + 1
end
.endc
.end
