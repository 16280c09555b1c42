Akepyr whole channel: mid-scale code shift under 10 mV pp ripple at 320 kHz on vdda
* vdda rises over 20 us and the logic leaves reset at 29 us. Frame 2 converts a mid-scale step
* without ripple, and frames 3 to 10 convert the same step with
* the ripple at eight phases 45 degrees apart against the clock, one phase per frame.
* Frame 11 repeats the step without ripple, so the post can tell a drift of the rest point
* over the run (drift_lsb) from the shift that the ripple causes.
.include $ROOT/benches/channel.inc

.param t0=28.125u
.param fripple=320k
.param ripple=5m
.param t_stop={t0 + 12*frame + 12*tclk}
.csparam t_stop={t_stop}

.param at2={t0 + 2*frame + 10*tclk}
.csparam at2={at2}
.param at3={t0 + 3*frame + 10*tclk}
.csparam at3={at3}
.param at4={t0 + 4*frame + 10*tclk}
.csparam at4={at4}
.param at5={t0 + 5*frame + 10*tclk}
.csparam at5={at5}
.param at6={t0 + 6*frame + 10*tclk}
.csparam at6={at6}
.param at7={t0 + 7*frame + 10*tclk}
.csparam at7={at7}
.param at8={t0 + 8*frame + 10*tclk}
.csparam at8={at8}
.param at9={t0 + 9*frame + 10*tclk}
.csparam at9={at9}
.param at10={t0 + 10*frame + 10*tclk}
.csparam at10={at10}
.param at11={t0 + 11*frame + 10*tclk}
.csparam at11={at11}

* the ripple is gated per frame; a gate is 0 or 1, so each frame sees one phase
bvdda vdda 0 v = vdd * min(time / 20u, 1) + ripple * (0
+ + ((time >= t0 + 3*frame) && (time < t0 + 4*frame)) * sin(2*pi*fripple*time + 0*pi/180)
+ + ((time >= t0 + 4*frame) && (time < t0 + 5*frame)) * sin(2*pi*fripple*time + 45*pi/180)
+ + ((time >= t0 + 5*frame) && (time < t0 + 6*frame)) * sin(2*pi*fripple*time + 90*pi/180)
+ + ((time >= t0 + 6*frame) && (time < t0 + 7*frame)) * sin(2*pi*fripple*time + 135*pi/180)
+ + ((time >= t0 + 7*frame) && (time < t0 + 8*frame)) * sin(2*pi*fripple*time + 180*pi/180)
+ + ((time >= t0 + 8*frame) && (time < t0 + 9*frame)) * sin(2*pi*fripple*time + 225*pi/180)
+ + ((time >= t0 + 9*frame) && (time < t0 + 10*frame)) * sin(2*pi*fripple*time + 270*pi/180)
+ + ((time >= t0 + 10*frame) && (time < t0 + 11*frame)) * sin(2*pi*fripple*time + 315*pi/180)
+ )
vrstn rstn_src 0 pwl(0 0 29u 0 29.002u {vddd})
vrange range_src 0 0
vzero zero_src 0 0
vslow slow_src 0 0

x2 in charge_step at={at2} q=0.3p
x3 in charge_step at={at3} q=0.3p
x4 in charge_step at={at4} q=0.3p
x5 in charge_step at={at5} q=0.3p
x6 in charge_step at={at6} q=0.3p
x7 in charge_step at={at7} q=0.3p
x8 in charge_step at={at8} q=0.3p
x9 in charge_step at={at9} q=0.3p
x10 in charge_step at={at10} q=0.3p
x11 in charge_step at={at11} q=0.3p

.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 12 ms / 1.33 pF = 9.1 uV, against
* 1 % of the limit (1 LSB, 18 uV)
.options abstol=1e-15
.save v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50n $&t_stop 0 250n
option
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step $&at2 0 0.3 ref" > plan.txt
echo "step $&at3 0 0.3 phase0" >> plan.txt
echo "step $&at4 0 0.3 phase45" >> plan.txt
echo "step $&at5 0 0.3 phase90" >> plan.txt
echo "step $&at6 0 0.3 phase135" >> plan.txt
echo "step $&at7 0 0.3 phase180" >> plan.txt
echo "step $&at8 0 0.3 phase225" >> plan.txt
echo "step $&at9 0 0.3 phase270" >> plan.txt
echo "step $&at10 0 0.3 phase315" >> plan.txt
echo "step $&at11 0 0.3 ref_end" >> plan.txt
.endc
.end
