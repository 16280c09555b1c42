* charge_amp: ca_ota with its feedback core and the core's well diodes
.subckt charge_amp vdda vssa in out vbase range settle vbn vcn vbp vcp
xota vdda vssa vbase in out vbn vcn vbp vcp ca_ota
xcore vdda vssa in out vbase range settle w1 w2 w3 w4 w5 w6 ca_core

* n-well to substrate diodes of the core's wells
* They are parasitics of the drawn wells, so they hang here and not in ca_core's own netlist.
xdw1 w1 w1 vssa isolbox w=3u l=42u           ; one ladder and one stack element a well
xdw2 w2 w2 vssa isolbox w=3u l=42u
xdw3 w3 w3 vssa isolbox w=3u l=42u
xdw4 w4 w4 vssa isolbox w=3u l=42u
xdw5 w5 w5 vssa isolbox w=3u l=42u
xdw6 w6 w6 vssa isolbox w=3u l=42u
xdwb vbase vbase vssa isolbox w=6u l=4u      ; settle T well
.ends charge_amp
