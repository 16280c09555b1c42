* ca_core: switched Cf bank, pseudo-resistor stack and settle switch
.subckt ca_core vdda vssa in out vbase range settle

* inner Cf units, always in (0.6 pC range)
* Every unit has its bottom plate (MINUS) on in. The kit's cap_cmim puts 55 mOhm in series with PLUS,
* and on in that resistor's round-off alone is a few fA per unit, which hides the fA balance at in and
* stops the operating point from converging.
xcf1 out in cap_cmim w=14.8u l=14.8u
xcf2 out in cap_cmim w=14.8u l=14.8u
xcf3 out in cap_cmim w=14.8u l=14.8u
xcf4 out in cap_cmim w=14.8u l=14.8u

* outer Cf units, far plate z
xcf5 z in cap_cmim w=14.8u l=14.8u
xcf6 z in cap_cmim w=14.8u l=14.8u
xcf7 z in cap_cmim w=14.8u l=14.8u
xcf8 z in cap_cmim w=14.8u l=14.8u
xcf9 z in cap_cmim w=14.8u l=14.8u
xcf10 z in cap_cmim w=14.8u l=14.8u
xcf11 z in cap_cmim w=14.8u l=14.8u
xcf12 z in cap_cmim w=14.8u l=14.8u
xcf13 z in cap_cmim w=14.8u l=14.8u
xcf14 z in cap_cmim w=14.8u l=14.8u
xcf15 z in cap_cmim w=14.8u l=14.8u
xcf16 z in cap_cmim w=14.8u l=14.8u

* range switches
xmrinv_n range_b range vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmrinv_p range_b range vdda vdda sg13_lv_pmos w=1u l=0.13u
xmzo_n z range out vssa sg13_lv_nmos w=2u l=0.13u             ; z to out, 2.4 pC range
xmzo_p z range_b out vdda sg13_lv_pmos w=2u l=0.13u
xmzb_n z range_b vbase vssa sg13_lv_nmos w=2u l=0.13u         ; z to vbase, 0.6 pC range
xmzb_p z range vbase vdda sg13_lv_pmos w=2u l=0.13u

* pseudo-resistor stack, out to in
* Each element is two PMOS back to back with gate and n-well on the shared middle node.
* L = 2u gives about 2 TOhm at rest at typ, so a few fA into in moves out by a few mV. At fast_hot the
* full-swing current is then about 23 pA, well above the droop limit.
* The wells have no diode to substrate here, because ngspice puts 1e-12 S of gmin across any diode.
xmr1a out m1 m1 m1 sg13_lv_pmos w=0.15u l=2u
xmr1b s1 m1 m1 m1 sg13_lv_pmos w=0.15u l=2u
xmr2a s1 m2 m2 m2 sg13_lv_pmos w=0.15u l=2u
xmr2b s2 m2 m2 m2 sg13_lv_pmos w=0.15u l=2u
xmr3a s2 m3 m3 m3 sg13_lv_pmos w=0.15u l=2u
xmr3b s3 m3 m3 m3 sg13_lv_pmos w=0.15u l=2u
xmr4a s3 m4 m4 m4 sg13_lv_pmos w=0.15u l=2u
xmr4b s4 m4 m4 m4 sg13_lv_pmos w=0.15u l=2u
xmr5a s4 m5 m5 m5 sg13_lv_pmos w=0.15u l=2u
xmr5b s5 m5 m5 m5 sg13_lv_pmos w=0.15u l=2u
xmr6a s5 m6 m6 m6 sg13_lv_pmos w=0.15u l=2u
xmr6b in m6 m6 m6 sg13_lv_pmos w=0.15u l=2u

* settle switch
* Its n-well sits on vbase, so the junctions on in see almost no bias while in rests near vbase.
xmsinv_n settle_b settle vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmsinv_p settle_b settle vdda vdda sg13_lv_pmos w=1u l=0.13u
xmsettle in settle_b out vbase sg13_lv_pmos w=0.15u l=0.13u    ; minimum width, its gate overlap leaks into in

* wire loads
cwin in vssa 20f       ; estimated wire
cwout out vssa 30f     ; estimated wire
cwz z vssa 20f         ; estimated wire
.ends ca_core
