* ca_core: switched Cf bank, pseudo-resistor stack with its well ladder, and the settle T
* w1 to w6 are the ladder's middle nodes, which are also the stack wells. They are ports so that
* the level above can hang each well's diode to substrate on them.
.subckt ca_core vdda vssa in out vbase range settle w1 w2 w3 w4 w5 w6

* inner Cf units, always in (0.6 pC range)
* Every unit has its bottom plate (MINUS) on in. The kit's cap_cmim puts 55 mOhm in series with PLUS,
* and on in that resistor's round-off alone is a few fA per unit.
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
* Each element is two PMOS back to back with the gate on the middle node and the well on the
* matching ladder node, so no well leakage flows through the stack.
xmr1a out m1 m1 w1 sg13_lv_pmos w=0.15u l=32u       ; L for at most 1.8 pA at full swing, fast_hot
xmr1b s1 m1 m1 w1 sg13_lv_pmos w=0.15u l=32u
xmr2a s1 m2 m2 w2 sg13_lv_pmos w=0.15u l=32u
xmr2b s2 m2 m2 w2 sg13_lv_pmos w=0.15u l=32u
xmr3a s2 m3 m3 w3 sg13_lv_pmos w=0.15u l=32u
xmr3b s3 m3 m3 w3 sg13_lv_pmos w=0.15u l=32u
xmr4a s3 m4 m4 w4 sg13_lv_pmos w=0.15u l=32u
xmr4b s4 m4 m4 w4 sg13_lv_pmos w=0.15u l=32u
xmr5a s4 m5 m5 w5 sg13_lv_pmos w=0.15u l=32u
xmr5b s5 m5 m5 w5 sg13_lv_pmos w=0.15u l=32u
xmr6a s5 m6 m6 w6 sg13_lv_pmos w=0.15u l=32u
xmr6b in m6 m6 w6 sg13_lv_pmos w=0.15u l=32u

* well ladder, out to vbase
* The stack's elements 30 times wider, so the ladder splits out - vbase as the stack splits
* out - in, and its current feeds every well's leakage to substrate.
xml1a out n1 n1 w1 sg13_lv_pmos w=4.5u l=32u
xml1b w1 n1 n1 w1 sg13_lv_pmos w=4.5u l=32u
xml2a w1 n2 n2 w2 sg13_lv_pmos w=4.5u l=32u
xml2b w2 n2 n2 w2 sg13_lv_pmos w=4.5u l=32u
xml3a w2 n3 n3 w3 sg13_lv_pmos w=4.5u l=32u
xml3b w3 n3 n3 w3 sg13_lv_pmos w=4.5u l=32u
xml4a w3 n4 n4 w4 sg13_lv_pmos w=4.5u l=32u
xml4b w4 n4 n4 w4 sg13_lv_pmos w=4.5u l=32u
xml5a w4 n5 n5 w5 sg13_lv_pmos w=4.5u l=32u
xml5b w5 n5 n5 w5 sg13_lv_pmos w=4.5u l=32u
xml6a w5 n6 n6 w6 sg13_lv_pmos w=4.5u l=32u
xml6b vbase n6 n6 w6 sg13_lv_pmos w=4.5u l=32u

* settle T: in to t to out, t held at vbase while open
* Open, both series gates sit at vdda, so the thick-oxide device on in is beyond cutoff with no
* gate current, and the thin-oxide device leaks into t, which the hold switch ties to vbase.
xmsinv_n settle_b settle vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmsinv_p settle_b settle vdda vdda sg13_lv_pmos w=1u l=0.13u
xmst_in in settle_b t vbase sg13_hv_pmos w=2u l=0.45u        ; thick oxide, minimum length
xmst_out t settle_b out vbase sg13_lv_pmos w=1u l=0.13u
xmst_hold t settle vbase vbase sg13_lv_pmos w=0.5u l=0.13u   ; on while settle is low
.ends ca_core
