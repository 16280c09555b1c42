* charge_amp: ca_ota with its feedback core, the buffer on the core's DC path and the core's
* well diodes
.subckt charge_amp vdda vssa in out vbase range settle vbn vcn vbp vcp
xota vdda vssa vbase in out vbn vcn vbp vcp ca_ota
xbuf vdda vssa out outb vbn dc_buf
xcore vdda vssa in out outb vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells vssa vbase w1 w2 w3 w4 w5 w6 ca_core_wells

* estimated wire from the buffer to the core
cw_outb outb vssa 10f
.ends charge_amp

* n-well to substrate diodes of the core's wells
* They are parasitics of the drawn wells, so they hang here and not in ca_core's own netlist.
.subckt ca_core_wells vssa vbase w1 w2 w3 w4 w5 w6
* Each stack well is drawn at 111.6 um2 with 107.4 um of edge (stack row and ladder row),
* measured on the GDS. The outer diode takes these through ab and pb, and w and l feed
* only the inner diode, which is shorted here.
xdw1 w1 w1 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdw2 w2 w2 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdw3 w3 w3 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdw4 w4 w4 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdw5 w5 w5 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdw6 w6 w6 vssa isolbox w=3u l=3u ab=111.6p pb=107.4u
xdwb1 vbase vbase vssa isolbox w=2.45u l=3.27u  ; settle T wells as drawn
xdwb2 vbase vbase vssa isolbox w=2.45u l=2.77u
xdwb3 vbase vbase vssa isolbox w=3.39u l=10.94u
.ends ca_core_wells
