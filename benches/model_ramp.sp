* ramp_gen voltage against time, fed by bias_gen and loaded by the comparator, one frame

.param tclk=3.125u t_ramp=20u t_fall={64*tclk}
.param slow=0
* The slow range's table runs 1040 clocks from the release, the 8-bit one 280.
.param t_stop={slow ? t_fall + 1050*tclk : 1.1m}
.param t_max={slow ? 1u : 0.5u}
.csparam t_stop={t_stop}
.csparam t_max={t_max}
* This deck does not touch the amplifier input, so it keeps abstol at 1 fA as comp_trip does.
.options method=gear reltol=1e-4 abstol=1e-15

* supplies and bench levels, ramped so that the operating point is the all-zero one
vsup vdda 0 pwl(0 0 {t_ramp} {vdd})
iiref vdda iref pwl(0 0 {t_ramp} 0.5u)
vvbase vbase_src 0 pwl(0 0 {t_ramp} 0.8)
rvbase vbase_src vbase 1k
vvrst vrst_src 0 pwl(0 0 {t_ramp} 0.25)
rvrst vrst_src vrst 1k
vvout vout_src 0 pwl(0 0 {t_ramp} 0.35)
rvout vout_src vout 1k

* logic controls: 1 kOhm drivers, 2 ns edges, ramp released at clock 64
vrr rr_src 0 pwl(0 0 {t_ramp} {vddd} {t_fall} {vddd} {t_fall+2n} 0)
rrr rr_src ramp_rst 1k
vaz az_src 0 pwl(0 0 {t_ramp} {vddd} {61*tclk} {vddd} {61*tclk+2n} 0)
raz az_src az 1k
vsel sel_src 0 pwl(0 0 {62*tclk} 0 {62*tclk+2n} {vddd})
rsel sel_src sel 1k
vslow slow_src 0 pwl(0 0 {t_ramp} {slow*vddd})
rslow slow_src ramp_slow 1k

xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
xramp vdda 0 ramp vrst ramp_rst ramp_slow ibr ramp_gen
xcomp vdda 0 vout vbase ramp vrst az sel comp ibc comparator
cw_comp comp 0 5f

* estimated wire, as in the top netlist
cw_ramp ramp 0 15f
cw_bias_c ibc 0 10f
cw_bias_r ibr 0 10f

.control
save v(ramp) v(ramp_rst)
tran 0.1u $&t_stop 0 $&t_max
wrdata ramp.dat v(ramp) v(ramp_rst)
.endc
.end
