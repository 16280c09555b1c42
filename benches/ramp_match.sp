ramp_gen: source current at 0.5 V, for its spread in mismatch

Vdda vdda 0 {vdd}
Vvrst vrst 0 0.25
Vrst ramp_rst 0 0
Iibr ibr 0 0.5u
Vforce ramp 0 0.5
Xdut vdda 0 ramp vrst ramp_rst ibr ramp_gen

.control
op
let iramp_na = i(Vforce) * 1e9
echo "iramp_na = $&iramp_na"
.endc
.end
