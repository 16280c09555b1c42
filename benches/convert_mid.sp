Akepyr whole channel: a mid-scale and a 90 % step in each range, each from power-up in its range
* Two transients. The first powers up in the 0.6 pC range, the second in the 2.4 pC range. In
* each, vdda and range rise from 0 over 20 us and the logic leaves reset at 29 us, so frame f
* starts at t0 + f ms. Frames 0 and 1 settle, frame 2 converts the mid-scale step and frame 3 the
* 90 % step, each taken back after its sample.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param range_up=0
.param q_mid={range_up ? 1.2p : 0.3p}
.param q_high={range_up ? 2.16p : 0.54p}
.param at_mid={t0 + 2*frame + 10*tclk}
.param at_high={t0 + 3*frame + 10*tclk}
.param t_stop={t0 + 4*frame + 12*tclk}
.csparam at_mid={at_mid}
.csparam at_high={at_high}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 pwl(0 0 20u {range_up*vddd})
vzero zero_src 0 0
vslow slow_src 0 0

xmid in charge_step at={at_mid} q={q_mid}
xhigh in charge_step at={at_high} q={q_high}

.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 4.1 ms / 1.33 pF = 3 uV a run,
* against 1 % of the limit (5 % of full scale, 0.23 mV)
.options abstol=1e-15
.save v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* power-up in the 0.6 pC range
tran 50n $&t_stop 0 250n
option
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_mid 0 0.3 lo_50" > plan.txt
echo "step $&at_high 0 0.54 lo_90" >> plan.txt

* power-up in the 2.4 pC range; reset builds the circuit afresh, so this run starts from all
* zero as the first did
alterparam range_up = 1
reset
tran 50n $&t_stop 0 250n
wrdata channel_2.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_mid 1 1.2 hi_50" > plan_2.txt
echo "step $&at_high 1 2.16 hi_90" >> plan_2.txt
.endc
.end
