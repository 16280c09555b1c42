Akepyr whole channel: the analog nodes of one mid-scale conversion in the 0.6 pC range
* Power-up as in convert_mid; the step goes into frame 2, whose code is published in frame 3.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param at_lo={t0 + 2*frame + 10*tclk}
.param t_stop={t0 + 3*frame + 12*tclk}
.csparam at_lo={at_lo}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 0
vzero zero_src 0 0
vslow slow_src 0 0

xlo in charge_step at={at_lo} q=0.3p

.options method=trap
.save v(vout) v(xchip.xcomp.x) v(xchip.xcomp.y) v(xchip.ramp) v(comp) v(az) v(sel) v(ramp_rst)
+ v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50n $&t_stop 0 250n
wrdata waves.dat v(vout) v(xchip.xcomp.x) v(xchip.xcomp.y) v(xchip.ramp) v(comp) v(az) v(sel) v(ramp_rst)
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_lo 0 0.3 lo_50" > plan.txt
.endc
.end
