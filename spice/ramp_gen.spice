* ramp_gen: cascoded PMOS source of I_RAMP into C_RAMP, reset to vrst
.subckt ramp_gen vdda vssa ramp vrst ramp_rst ibr

* input mirror, 29.4 nA a unit
* I_RAMP is 5/17 x 3/10 x 1/10 = 8.82e-3 of ibr (4.41 nA) rather than 9e-3,
* which gives 566 V/s at typ on 22 units plus the comparator's series load.
* Long, so the output units follow the diode within 0.4% although their drain
* is not cascoded. 2 um wide because the kit draws a 4 nm width error per device.
* A longer unit lost current at fast_hot through gate tunnelling out of ibr.
Xpa_in0 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in1 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in2 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in3 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in4 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in5 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in6 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in7 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in8 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in9 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in10 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in11 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in12 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in13 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in14 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in15 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_in16 ibr ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1

* 5 of 17 units, 147 nA
Xpa_out0 nc ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_out1 nc ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_out2 nc ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_out3 nc ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1
Xpa_out4 nc ibr vdda vdda sg13_lv_pmos w=2u l=30u ng=1

* intermediate NMOS mirror, 14.7 nA a unit
* Long NMOS here lose 5% of current per 100 mV of drain in weak inversion, so
* every leg is a stacked-diode cascode and the units run in moderate inversion.
* The units carry most of I_RAMP's mismatch (NMOS match half as well as PMOS),
* so they get 240 um2 each; the cascodes only set drain voltages and stay small.
Xna_in0 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in1 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in2 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in3 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in4 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in5 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in6 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in7 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in8 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_in9 ng ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xnc_in0 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in1 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in2 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in3 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in4 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in5 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in6 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in7 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in8 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_in9 nc nc ng vssa sg13_lv_nmos w=0.5u l=30u ng=1

* 3 of 10 units, 44.1 nA into the final diode
Xna_out0 nx ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_out1 nx ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xna_out2 nx ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xnc_out0 pg nc nx vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_out1 pg nc nx vssa sg13_lv_nmos w=0.5u l=30u ng=1
Xnc_out2 pg nc nx vssa sg13_lv_nmos w=0.5u l=30u ng=1

* 1 unit, 14.7 nA for the cascode bias
Xna_bias nb ng vssa vssa sg13_lv_nmos w=2u l=120u ng=1
Xnc_bias vcp nc nb vssa sg13_lv_nmos w=0.5u l=30u ng=1

* cascode bias
* Sized for a mirror drain of about 7 Ut below vdda (0.14 to 0.20 V) at every
* corner, which also leaves the diode-side cascode 0.11 V at fast_hot.
Xpb vcp vcp vdda vdda sg13_lv_pmos w=0.3u l=30u ng=1

* final diode, 4.41 nA a unit
* Mirror units long enough to lift their Vsg above the cascode's drain needs
* (the diode-side cascode keeps 60 mV at fast_hot); cascodes short, in weak
* inversion. Wider or longer units match better but tunnel more gate current,
* which comes out of the 44 nA and lowers I_RAMP by 0.85% at fast_hot already.
* The diode gate is taken from the cascode drain, so the diode units see the
* same drain voltage as the output unit.
Xpm_in0 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in1 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in2 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in3 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in4 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in5 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in6 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in7 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in8 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpm_in9 px pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpc_in0 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in1 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in2 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in3 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in4 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in5 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in6 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in7 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in8 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1
Xpc_in9 pg vcp px vdda sg13_lv_pmos w=0.3u l=2u ng=1

* output, 1 of 10 units
* Narrow cascode: its gate-drain tunnelling moves with the ramp, and at
* fast_hot a 2 um wide one cut the output resistance to about 60 GOhm.
Xpm_out py pg vdda vdda sg13_lv_pmos w=3u l=60u ng=1
Xpc_out ramp vcp py vdda sg13_lv_pmos w=0.3u l=2u ng=1

* reset switch
* Minimum length on purpose: the short device has the higher threshold and
* leaks less when off than a long one of the same width.
Xsw ramp ramp_rst vrst vssa sg13_lv_nmos w=0.5u l=0.13u ng=1

* C_RAMP, 22 units
XC0 ramp vssa cap_cmim w=14.8u l=14.8u
XC1 ramp vssa cap_cmim w=14.8u l=14.8u
XC2 ramp vssa cap_cmim w=14.8u l=14.8u
XC3 ramp vssa cap_cmim w=14.8u l=14.8u
XC4 ramp vssa cap_cmim w=14.8u l=14.8u
XC5 ramp vssa cap_cmim w=14.8u l=14.8u
XC6 ramp vssa cap_cmim w=14.8u l=14.8u
XC7 ramp vssa cap_cmim w=14.8u l=14.8u
XC8 ramp vssa cap_cmim w=14.8u l=14.8u
XC9 ramp vssa cap_cmim w=14.8u l=14.8u
XC10 ramp vssa cap_cmim w=14.8u l=14.8u
XC11 ramp vssa cap_cmim w=14.8u l=14.8u
XC12 ramp vssa cap_cmim w=14.8u l=14.8u
XC13 ramp vssa cap_cmim w=14.8u l=14.8u
XC14 ramp vssa cap_cmim w=14.8u l=14.8u
XC15 ramp vssa cap_cmim w=14.8u l=14.8u
XC16 ramp vssa cap_cmim w=14.8u l=14.8u
XC17 ramp vssa cap_cmim w=14.8u l=14.8u
XC18 ramp vssa cap_cmim w=14.8u l=14.8u
XC19 ramp vssa cap_cmim w=14.8u l=14.8u
XC20 ramp vssa cap_cmim w=14.8u l=14.8u
XC21 ramp vssa cap_cmim w=14.8u l=14.8u

.ends ramp_gen
