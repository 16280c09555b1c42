Akepyr whole channel: a mid-scale charge in the 8-bit range, then in the slow range, in each range
* Two transients, the first in the 0.6 pC range and the second in the 2.4 pC range. In each, vdda
* and range rise from 0 over 20 us with slow low and the logic leaves reset at 29 us. Frames 0 to 3
* are 8-bit frames of 1 ms from t0. Frames 0 and 1 settle, and a mid-scale charge arrives early in
* frame 2 and stays on C_F. slow rises early in frame 3, whose conversion is published with valid
* low, so frame 4 is the first slow frame of 3.4 ms. The first run converts a second slow frame
* to show the code holding after the change.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param slow_frame={1088*tclk}
.param range_up=0
.param slow_frames=2
.param q_mid={range_up ? 1.2p : 0.3p}
.param at_mid={t0 + 2*frame + 10*tclk}
.param t_slow={t0 + 3*frame + 5*tclk}
.param t_first_slow={t0 + 4*frame}
.param t_stop={t0 + 4*frame + slow_frames*slow_frame + 12*tclk}
.csparam at_mid={at_mid}
.csparam t_slow={t_slow}
.csparam t_first_slow={t_first_slow}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 20u {vdd})
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 pwl(0 0 20u {range_up*vddd})
vzero zero_src 0 0
vslow slow_src 0 pwl(0 0 {t_slow} 0 {t_slow+2n} {vddd})

* the charge stays on C_F to the end of the run
xmid in charge_step at={at_mid} q={q_mid} back=1

.options method=trap
.save v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)

.control
* the 0.6 pC range, with two slow frames
tran 50n $&t_stop 0 250n
option
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_mid 0 0.3 lo_50" > plan.txt
echo "step $&t_slow 0 0.3 mode" >> plan.txt
echo "step $&t_first_slow 0 0.3 slow_lo_50" >> plan.txt

* the 2.4 pC range, one slow frame; reset builds the circuit afresh, so this run starts from all
* zero as the first did
alterparam range_up = 1
alterparam slow_frames = 1
reset
tran 50n $&t_stop 0 250n
wrdata channel_2.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at_mid 1 1.2 hi_50" > plan_2.txt
echo "step $&t_first_slow 1 1.2 slow_hi_50" >> plan_2.txt
.endc
.end
