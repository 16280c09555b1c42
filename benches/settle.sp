Akepyr whole channel: start-up from a vdda ramp and one change of range
* vdda rises from 0 over 100 us with rst_n low; the logic leaves reset at 151 us, so frame f
* starts at t0 + f ms. Every frame converts a mid-scale charge of the 0.6 pC range, taken back
* after its sample. The range changes to 2.4 pC early in frame 5.
.include $ROOT/benches/channel.inc

.param t0=150u
.param t_range={t0 + 5*frame + 5*tclk}
.param t_stop={t0 + 10*frame + 12*tclk}
.csparam t_range={t_range}
.csparam t_stop={t_stop}

vvdda vdda 0 pwl(0 0 100u {vdd})
vrstn rstn_src 0 pwl(0 0 151u 0 151.002u {vddd})
vrange range_src 0 pwl(0 0 {t_range} 0 {t_range+2n} {vddd})

* one mid-scale charge a frame, each taken back after its sample
iup 0 in pulse(0 30n {t0 + 10*tclk} 1u 1u 9u {frame})
idown in 0 pulse(0 30n {t0 + 10*tclk + 200u} 1u 1u 9u {frame})

.options method=trap
.save v(ramp_rst) v(az) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50n $&t_stop 0 250n
wrdata channel.dat v(ramp_rst) v(az) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "step 0 0 0.3 power_up" > plan.txt
echo "step $&t_range 1 0.3 range" >> plan.txt
.endc
.end
