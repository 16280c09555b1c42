ramp_gen: source current at 0.5 V in both ranges, for their spread in mismatch

Vdda vdda 0 {vdd}
Vvrst vrst 0 0.25
Vrst ramp_rst 0 0
Vslow ramp_slow 0 0
Iibr ibr 0 0.5u
Vforce ramp 0 0.5
Xdut vdda 0 ramp vrst ramp_rst ramp_slow ibr ramp_gen
.csparam slow_high={vddd}

.control
op
let iramp_na = i(Vforce) * 1e9
echo "iramp_na = $&iramp_na"
set iramp_value = "$&iramp_na"

* The same instance in the slow range, so that the ratio carries this sample's own mismatch.
alter Vslow dc = slow_high
op
let iramp_slow_na = i(Vforce) * 1e9
let slow_ratio = $iramp_value / iramp_slow_na
echo "iramp_slow_na = $&iramp_slow_na"
echo "slow_ratio = $&slow_ratio"
.endc
.end
