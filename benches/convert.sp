Akepyr whole channel: 10, 50 and 90 % steps in each range, each from rest
* vdda rises from 0 over 20 us and the logic leaves reset at 29 us, so frame f starts at
* t0 + f ms. Frames 0 and 1 settle.
* Each step is taken back after its sample, so the next frame starts from rest again.
* The range changes early in frame 5 and settles through frames 5, 6 and 7.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param at_lo1={t0 + 2*frame + 10*tclk}
.param at_lo2={t0 + 3*frame + 10*tclk}
.param at_lo3={t0 + 4*frame + 10*tclk}
.param at_hi1={t0 + 8*frame + 10*tclk}
.param at_hi2={t0 + 9*frame + 10*tclk}
.param at_hi3={t0 + 10*frame + 10*tclk}
.param t_range={t0 + 5*frame + 5*tclk}
.param t_stop={t0 + 11*frame + 12*tclk}
.csparam at_lo1={at_lo1}
.csparam at_lo2={at_lo2}
.csparam at_lo3={at_lo3}
.csparam at_hi1={at_hi1}
.csparam at_hi2={at_hi2}
.csparam at_hi3={at_hi3}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 pwl(0 0 {t_range} 0 {t_range+2n} {vddd})
vzero zero_src 0 0
vslow slow_src 0 0

xlo1 in charge_step at={at_lo1} q=0.06p
xlo2 in charge_step at={at_lo2} q=0.3p
xlo3 in charge_step at={at_lo3} q=0.54p
xhi1 in charge_step at={at_hi1} q=0.24p
xhi2 in charge_step at={at_hi2} q=1.2p
xhi3 in charge_step at={at_hi3} q=2.16p

.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 11 ms / 1.33 pF = 8.3 uV, against
* 1 % of the limit (5 % of full scale, 0.23 mV)
.options abstol=1e-15
.save v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50n $&t_stop 0 250n
option
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_lo1 0 0.06 lo_10" > plan.txt
echo "step $&at_lo2 0 0.3 lo_50" >> plan.txt
echo "step $&at_lo3 0 0.54 lo_90" >> plan.txt
echo "step $&at_hi1 1 0.24 hi_10" >> plan.txt
echo "step $&at_hi2 1 1.2 hi_50" >> plan.txt
echo "step $&at_hi3 1 2.16 hi_90" >> plan.txt
.endc
.end
