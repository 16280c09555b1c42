* charge_amp: ca_ota with its feedback core
.subckt charge_amp vdda vssa in out vbase range settle vbn vcn vbp vcp
xota vdda vssa vbase in out vbn vcn vbp vcp ca_ota
xcore vdda vssa in out vbase range settle ca_core
.ends charge_amp
