ramp_gen: slope, source current, output resistance, start offset, linearity, reset leakage, slow range

* supplies and levels
Vdda vdda 0 {vdd}
Vvrst vrst_src 0 0.25
Rvrst vrst_src vrst 1k

* one frame: 64 clocks of reset, 256 clocks of ramp
Vrst_drv rst_src 0 pulse({vddd} 0 200u 2n 2n 800u 1m)
Rrst rst_src ramp_rst 1k

* block, with a bench sink standing in for bias_gen
Iibr ibr 0 0.5u
Xdut vdda 0 ramp vrst ramp_rst 0 ibr ramp_gen

* comparator load on ramp: C_R, and the dummy on Y
* Y is held at vrst by a very high resistor only, so its leak stays far below
* the reset switch budget during the ramp.
XCr0 ramp y cap_cmim w=14.8u l=14.8u
XCr1 ramp y cap_cmim w=14.8u l=14.8u
XCr2 ramp y cap_cmim w=14.8u l=14.8u
XCd0 y 0 cap_cmim w=14.8u l=14.8u
XCd1 y 0 cap_cmim w=14.8u l=14.8u
XCd2 y 0 cap_cmim w=14.8u l=14.8u
Cy y 0 10f
Ry y vrst 1T

* second copy for DC figures: ramp forced, reset open, switch terminals sensed
* In the transient the ramp is held at vrst and the range changes to slow at t = 0.
Iibr2 ibr2 0 0.5u
Vforce ramp2 0 0.25
Vvrst2 vrst2_in 0 0.25
Vsense vrst2_in vrst2 0
Rrst2 rst2_in 0 1k
Vgsense rst2_in ramp_rst2 0
Vto_slow to_slow_src 0 pulse(0 {vddd} 0 2n 2n 2m 4m)
Rto_slow to_slow_src to_slow 1k
Xdc vdda 0 ramp2 vrst2 ramp_rst2 to_slow ibr2 ramp_gen

* third copy, in the slow range for DC figures, its ramp forced to follow the second's
* In the transient it changes to the 8-bit range at t = 0.
Iibr3 ibr3 0 0.5u
Eforce3 ramp3_src 0 ramp2 0 1
Vforce3 ramp3 ramp3_src 0
Vto_fast to_fast_src 0 pulse({vddd} 0 0 2n 2n 2m 4m)
Rto_fast to_fast_src to_fast 1k
Xdcs vdda 0 ramp3 vrst2_in 0 to_fast ibr3 ramp_gen

.options method=gear reltol=1e-4 abstol=1e-15 interp
.save v(ramp) v(vrst) v(ramp_rst) i(Vforce) i(Vsense) i(Vgsense) i(Vforce3)

.control
* source current, output resistance and switch leakage
dc Vforce 0.25 0.8 0.01
meas dc i_at_025 find i(Vforce) at=0.25
meas dc i_at_050 find i(Vforce) at=0.5
meas dc i_at_080 find i(Vforce) at=0.8
meas dc source_at_075 find i(Vsense) at=0.75
meas dc gate_at_075 find i(Vgsense) at=0.75
meas dc slow_at_025 find i(Vforce3) at=0.25
meas dc slow_at_050 find i(Vforce3) at=0.5
meas dc slow_at_080 find i(Vforce3) at=0.8
let iramp_na = i_at_050 * 1e9
let rout_gohm = 0.55 / (i_at_025 - i_at_080) / 1e9
* The drain current is what the switch draws from the ramp; its gate-source
* tunnelling cancels in the sum.
let reset_leak_pa = -(source_at_075 + gate_at_075) * 1e12
let iramp_slow_na = slow_at_050 * 1e9
let slow_ratio = i_at_050 / slow_at_050
* At slow_cold the slow range's change over the sweep is below the solver's tolerance and comes
* out of either sign, while the bow depends only on its size.
let rout_slow_gohm = 0.55 / abs(slow_at_025 - slow_at_080) / 1e9
echo "iramp_na = $&iramp_na"
echo "rout_gohm = $&rout_gohm"
echo "reset_leak_pa = $&reset_leak_pa"
echo "iramp_slow_na = $&iramp_slow_na"
echo "slow_ratio = $&slow_ratio"
echo "rout_slow_gohm = $&rout_slow_gohm"
set iramp_value = "$&iramp_na"
set fast_dc_025 = "$&i_at_025"
set slow_dc_025 = "$&slow_at_025"

* one frame; ramp_rst falls at 200 us
tran 0.5u 1000u
meas tran vrst_held find v(vrst) at=199u
meas tran v_start find v(ramp) at=201u
meas tran v_end find v(ramp) at=1000u
let slope_v_per_s = (v_end - v_start) / 799u
let start_offset_mv = (v_start - slope_v_per_s * 1u - vrst_held) * 1e3
let cramp_pf = $iramp_value / slope_v_per_s * 1e3

* straight-line fit over the ramp between 0.25 and 0.75 V
* The interp option gives equal time steps, so plain averages make the fit.
let in_fit = (time ge 201u) and (time le 1000u) and (v(ramp) le 0.75)
let n_fit = mean(in_fit) * length(in_fit)
let t_mean = mean(in_fit * time) * length(in_fit) / n_fit
let v_mean = mean(in_fit * v(ramp)) * length(in_fit) / n_fit
let t_var = mean(in_fit * (time - t_mean)^2) * length(in_fit) / n_fit
let tv_cov = mean(in_fit * (time - t_mean) * (v(ramp) - v_mean)) * length(in_fit) / n_fit
let fit_slope = tv_cov / t_var
let residual = in_fit * (v(ramp) - v_mean - fit_slope * (time - t_mean))
let lin_err_mv = vecmax(abs(residual)) * 1e3

echo "slope_v_per_s = $&slope_v_per_s"
echo "cramp_pf = $&cramp_pf"
echo "start_offset_mv = $&start_offset_mv"
echo "lin_err_mv = $&lin_err_mv"

* current at vrst 200 us after the change of range, against the copy that was in that range
meas tran slow_after find i(Vforce) at=200u
meas tran fast_after find i(Vforce3) at=200u
let settle_slow_pct = (slow_after / $slow_dc_025 - 1) * 100
let settle_8bit_pct = (fast_after / $fast_dc_025 - 1) * 100
let mode_settle_pct = max(abs(settle_slow_pct), abs(settle_8bit_pct))
echo "settle_slow_pct = $&settle_slow_pct"
echo "settle_8bit_pct = $&settle_8bit_pct"
echo "mode_settle_pct = $&mode_settle_pct"
.endc
.end
