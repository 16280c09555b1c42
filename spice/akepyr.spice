* Akepyr analog top: charge amplifier, bias, ramp and comparator
.subckt akepyr vdda vssa in vbase vrst iref range ramp_rst ramp_slow az sel settle comp vout
xamp vdda vssa in vout vbase range settle vbn vcn vbp vcp charge_amp
xbias vdda vssa iref vbn vcn vbp vcp ibc ibr bias_gen
xramp vdda vssa ramp vrst ramp_rst ramp_slow ibr ramp_gen
xcomp vdda vssa vout vbase ramp vrst az sel comp ibc comparator

* estimated wire
cw_vout vout vssa 20f
cw_ramp ramp vssa 15f
cw_bias_c ibc vssa 10f
cw_bias_r ibr vssa 10f
.ends akepyr
