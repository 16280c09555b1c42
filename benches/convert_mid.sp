Akepyr whole channel: one mid-scale step in each range
* vdda rises from 0 over 20 us and the logic leaves reset at 29 us, so frame f starts at
* t0 + f ms. Frames 0 and 1 settle.
* The range changes early in frame 3 and settles through frames 3, 4 and 5.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param at_lo={t0 + 2*frame + 10*tclk}
.param at_hi={t0 + 6*frame + 10*tclk}
.param t_range={t0 + 3*frame + 5*tclk}
.param t_stop={t0 + 7*frame + 12*tclk}
.csparam at_lo={at_lo}
.csparam at_hi={at_hi}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 pwl(0 0 {t_range} 0 {t_range+2n} {vddd})

xlo in charge_step at={at_lo} q=0.3p
xhi in charge_step at={at_hi} q=1.2p

.options method=trap
.save v(ramp_rst) v(az) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50n $&t_stop 0 250n
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_lo 0 0.3 lo_50" > plan.txt
echo "step $&at_hi 1 1.2 hi_50" >> plan.txt
.endc
.end
