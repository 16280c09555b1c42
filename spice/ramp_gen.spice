* ramp_gen: cascoded PMOS source of I_RAMP into C_RAMP, reset to vrst
.subckt ramp_gen vdda vssa ramp vrst ramp_rst ramp_slow ibr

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
* (the diode-side cascode keeps 55 mV at fast_hot); cascodes short, in weak
* inversion. Every gate on pg tunnels current out of the 44 nA, and at a given
* W/L that current grows with gate area, so the units are 1.75u/35u: 61 um2
* each, where 3u/60u lost 0.85% of I_RAMP at fast_hot with one output unit.
* The diode gate is taken from the cascode drain, so the diode units see the
* same drain voltage as the output units.
Xpm_in0 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in1 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in2 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in3 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in4 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in5 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in6 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in7 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in8 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_in9 px pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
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

* output, four quarter units of 1.10 nA, all biased in both ranges
* A quarter unit is four diode units in series. One 1.75u/140u device instead gave I_RAMP about
* 6 % low at every corner. The four segments also average their mismatch, so the ratio of the
* two ranges has 0.31 % sigma.
Xpm_q0a q0a pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q0b q0b pg q0a vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q0c q0c pg q0b vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q0d py0 pg q0c vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q1a q1a pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q1b q1b pg q1a vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q1c q1c pg q1b vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q1d py1 pg q1c vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q2a q2a pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q2b q2b pg q2a vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q2c q2c pg q2b vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q2d py2 pg q2c vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q3a q3a pg vdda vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q3b q3b pg q3a vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q3c q3c pg q3b vdda sg13_lv_pmos w=1.75u l=35u ng=1
Xpm_q3d py3 pg q3c vdda sg13_lv_pmos w=1.75u l=35u ng=1

* quarter unit cascodes
* A quarter of the diode side's W/L, so every mirror drain sits within 20 mV of px. Narrow
* because the gate-drain tunnelling moves with the ramp: at fast_hot a single 2 um wide cascode
* cut the output resistance to about 60 GOhm.
Xpc_q0 ramp vcp py0 vdda sg13_lv_pmos w=0.15u l=4u ng=1
Xpc_q1 steer vcp py1 vdda sg13_lv_pmos w=0.15u l=4u ng=1
Xpc_q2 steer vcp py2 vdda sg13_lv_pmos w=0.15u l=4u ng=1
Xpc_q3 steer vcp py3 vdda sg13_lv_pmos w=0.15u l=4u ng=1

* slow range steering
* ramp_slow high sends quarter units 1 to 3 to vssa instead of the ramp. The two switches are the
* same minimum device, each on with its gate at 0 V, so steer sits at the on switch's Vsg or just
* above the ramp. With the ramp held at vrst, steer moves by at most 23 mV at a change of range
* and the cascodes keep their current. Minimum size keeps the off switch's tunnelling and
* junction current on the ramp small, and its charge.
Xsw_ramp ramp ramp_slow steer vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
Xsw_dump vssa slow_n steer vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
Xinv_p slow_n ramp_slow vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
Xinv_n slow_n ramp_slow vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* reset switch
* Minimum length on purpose: the short device has the higher threshold and leaks less when off
* than a long one of the same width. Minimum width as well, because at fast_hot its off current
* sets most of the slow range's output resistance (210 GOhm at 0.5 um wide, 310 GOhm at 0.15 um).
* It still settles C_RAMP to vrst within 1 us at slow_cold.
Xsw ramp ramp_rst vrst vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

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
