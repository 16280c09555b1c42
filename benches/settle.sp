Akepyr whole channel: power-up in each range, one change of range and one zero
* Two transients. The first powers up in the 2.4 pC range and changes to the 0.6 pC range early
* in frame 4, the second powers up in the 0.6 pC range and raises zero early in frame 5. In each,
* vdda and range rise from 0 over 100 us with rst_n low and the logic leaves reset at 151 us, so
* frame f starts at t0 + f ms. Every frame before the zero converts a mid-scale charge of its
* range, taken back after its sample, except that the charge of frame 3 is left on C_F, so
* frames 3 and 4 convert it and the zero has to clear it. The frames after the zero read the
* rest code.
.include $ROOT/benches/channel.inc

.param t0=150u
.param range_up=1
.param frame_range=4
.param frames=9
.param q_up={range_up ? 1.2p : 0.3p}
.param q_range={range_up ? 0.3p : 1.2p}
.param frame_zero=100
.param t_range={t0 + frame_range*frame + 5*tclk}
.param t_zero={t0 + frame_zero*frame + 10*tclk}
.param t_stop={t0 + frames*frame + 12*tclk}
.param pulses_up={min(frame_range, frame_zero - 1)}
.param pulses_back={min(frame_range, frame_zero - 2)}
.csparam t_range={t_range}
.csparam t_zero={t_zero}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 100u {vdd})
vrstn rstn_src 0 pwl(0 0 151u 0 151.002u {vddd})
vrange range_src 0 pwl(0 0 100u {range_up*vddd} {t_range} {range_up*vddd} {t_range+2n} {(1-range_up)*vddd})
* zero high for four clocks
vzero zero_src 0 pwl(0 0 {t_zero} 0 {t_zero+2n} {vddd} {t_zero+4*tclk} {vddd} {t_zero+4*tclk+2n} 0)
vslow slow_src 0 0

* charge in 10 us pulses of 1 us edges, frame_range of them in the power-up range but none from
* the frame before the zero on, then one a frame in the other range. The last pulse before the
* zero is not taken back.
iup 0 in pulse(0 {q_up/10u} {t0 + 10*tclk} 1u 1u 9u {frame} {pulses_up})
idown in 0 pulse(0 {q_up/10u} {t0 + 10*tclk + 200u} 1u 1u 9u {frame} {pulses_back})
iup_range 0 in pulse(0 {q_range/10u} {t0 + frame_range*frame + 10*tclk} 1u 1u 9u {frame})
idown_range in 0 pulse(0 {q_range/10u} {t0 + frame_range*frame + 10*tclk + 200u} 1u 1u 9u {frame})

.options method=trap
* abstol 1e-15 bounds the charge error on in at 1e-15 A x 9.2 ms / 1.33 pF = 6.9 uV in the
* longer run, against 1 % of an LSB (18 uV), the settling band
.options abstol=1e-15
.save v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* power-up in the 2.4 pC range and the change to the 0.6 pC range
tran 50n $&t_stop 0 250n
option
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step 0 1 1.2 power_up_hi" > plan.txt
echo "step $&t_range 0 0.3 range" >> plan.txt

* Power-up in the 0.6 pC range and the zero. The change of range is moved past the end of the
* run, and reset builds the circuit afresh, so this run starts from all zero as the first did.
alterparam range_up = 0
alterparam frame_range = 100
alterparam frame_zero = 5
alterparam frames = 9
reset
tran 50n $&t_stop 0 250n
wrdata channel_2.dat v(ramp_rst) v(az) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step 0 0 0.3 power_up_lo" > plan_2.txt
echo "step $&t_zero 0 0 zero" >> plan_2.txt
.endc
.end
