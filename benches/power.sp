Akepyr whole channel: analog supply power over one conversion frame
* vdda rises over 20 us and the logic leaves reset at 29 us. Frame 2 converts a mid-scale
* step, and the vdda current is averaged over that whole frame,
* the bench reference current included.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param at_mid={t0 + 2*frame + 10*tclk}
.param t_from={t0 + 2*frame}
.param t_to={t0 + 3*frame}
.csparam t_from={t_from}
.csparam t_to={t_to}
.csparam supply={vdd}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 0
vzero zero_src 0 0
vslow slow_src 0 0
xmid in charge_step at={at_mid} q=0.3p

.options method=trap
* abstol 1e-15 A at 1.2 V is 1.2 fW against the limit's 0.4 uW at 1 %, and the charge error
* on in over the run is 1e-15 A x 3 ms / 1.33 pF = 2.3 uV
.options abstol=1e-15
.save i(vvdda)

.control
tran 50n $&t_to 0 250n
option
meas tran idd_avg avg i(vvdda) from=$&t_from to=$&t_to
if idd_avg < 0
  let vdda_uw = -1e6 * supply * idd_avg
  echo "vdda_uw = $&vdda_uw"
end
.endc
.end
