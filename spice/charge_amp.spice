* charge_amp: ca_ota with its feedback core and the core's well diodes
.subckt charge_amp vdda vssa in out vbase range settle vbn vcn vbp vcp
xota vdda vssa vbase in out vbn vcn vbp vcp ca_ota
xcore vdda vssa in out vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells vssa vbase w1 w2 w3 w4 w5 w6 ca_core_wells
.ends charge_amp

* n-well to substrate diodes of the core's wells
* They are parasitics of the drawn wells, so they hang here and not in ca_core's own netlist.
.subckt ca_core_wells vssa vbase w1 w2 w3 w4 w5 w6
* Each stack well is drawn at 88.69 um2 with 117.5 um of edge (stack row, ladder row and its two
* tap bays), measured on the GDS. The outer diode takes these through ab and pb, and w and l feed
* only the inner diode, which is shorted here. A rectangle of this area and edge would be 1.6 um
* wide, below the 2.1 um that the inner diode's area formula assumes.
xdw1 w1 w1 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdw2 w2 w2 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdw3 w3 w3 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdw4 w4 w4 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdw5 w5 w5 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdw6 w6 w6 vssa isolbox w=3u l=3u ab=88.69p pb=117.5u
xdwb1 vbase vbase vssa isolbox w=2.45u l=3.27u  ; settle T wells as drawn
xdwb2 vbase vbase vssa isolbox w=2.45u l=2.77u
xdwb3 vbase vbase vssa isolbox w=3.39u l=10.94u
.ends ca_core_wells
