* ca_core: switched Cf bank, pseudo-resistor stack with its well ladder, and the settle T
* w1 to w6 are the ladder's middle nodes, which are also the stack wells. They are ports so that
* the level above can hang each well's diode to substrate on them. outb is the buffered copy of
* out (dc_buf) that feeds the top of the stack and of the ladder.
.subckt ca_core vdda vssa in out outb vbase range settle w1 w2 w3 w4 w5 w6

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

* pseudo-resistor stack, outb to in
* Each element is two PMOS back to back with the gate on the middle node and the well on the
* matching ladder node, so no well leakage flows through the stack. The devices are thick oxide:
* a thin-oxide stack long enough for the droop limit (0.15u/40u) tunnels through its gate overlap
* and carries 6 um2 of gate per device, whose modelled gate current steps in units of about
* 0.5 fA, so ngspice found no operating point of the stack at typ.
* At full swing each element's current is the subthreshold current of its Vgs = 0 device, which
* falls with W/L, so the stack is made longer and not deeper.
xmr1a outb m1 m1 w1 sg13_hv_pmos w=0.3u l=24u      ; 31 fA at full swing at fast_hot, tau 19 s
xmr1b s1 m1 m1 w1 sg13_hv_pmos w=0.3u l=24u
xmr2a s1 m2 m2 w2 sg13_hv_pmos w=0.3u l=24u
xmr2b s2 m2 m2 w2 sg13_hv_pmos w=0.3u l=24u
xmr3a s2 m3 m3 w3 sg13_hv_pmos w=0.3u l=24u
xmr3b s3 m3 m3 w3 sg13_hv_pmos w=0.3u l=24u
xmr4a s3 m4 m4 w4 sg13_hv_pmos w=0.3u l=24u
xmr4b s4 m4 m4 w4 sg13_hv_pmos w=0.3u l=24u
xmr5a s4 m5 m5 w5 sg13_hv_pmos w=0.3u l=24u
xmr5b s5 m5 m5 w5 sg13_hv_pmos w=0.3u l=24u
xmr6a s5 m6 m6 w6 sg13_hv_pmos w=0.3u l=24u
xmr6b in m6 m6 w6 sg13_hv_pmos w=0.3u l=24u

* well ladder, outb to vbase
* Each element's middle node wk is its own gate, source and well, and the well of stack element k.
* Uniform like the stack, the ladder splits outb - vbase as the stack splits outb - in, and its
* current feeds every well's leakage to substrate. At rest each well sits below its stack node by
* that leakage over the ladder's conductance, and at 85 C with slow devices the stack follows its
* wells so closely that 5 mV of sag lift the rest output by about 34 mV. The ladder is therefore
* wide, and dc_buf, not the OTA, drives it.
* One finger a device, and short: the gate current that the kit's model gives every device comes
* in steps that grow with gate area, and on the wells, which only the ladder holds, eight 4 um
* fingers a device slowed the static transient at slow_cold more than tenfold, and 16u/0.35u
* left one operating point of 36 on the transient fallback. Fingers wider than about 16 um fall
* into a weaker model bin (a 32 um finger carries less than a 2 um one).
xml1a outb w1 w1 w1 sg13_lv_pmos w=16u l=0.25u     ; 290 pA at 75 mV with ss devices at 85 C
xml1b l1 w1 w1 w1 sg13_lv_pmos w=16u l=0.25u
xml2a l1 w2 w2 w2 sg13_lv_pmos w=16u l=0.25u
xml2b l2 w2 w2 w2 sg13_lv_pmos w=16u l=0.25u
xml3a l2 w3 w3 w3 sg13_lv_pmos w=16u l=0.25u
xml3b l3 w3 w3 w3 sg13_lv_pmos w=16u l=0.25u
xml4a l3 w4 w4 w4 sg13_lv_pmos w=16u l=0.25u
xml4b l4 w4 w4 w4 sg13_lv_pmos w=16u l=0.25u
xml5a l4 w5 w5 w5 sg13_lv_pmos w=16u l=0.25u
xml5b l5 w5 w5 w5 sg13_lv_pmos w=16u l=0.25u
xml6a l5 w6 w6 w6 sg13_lv_pmos w=16u l=0.25u
xml6b vbase w6 w6 w6 sg13_lv_pmos w=16u l=0.25u

* settle T: in to t to out, t held at vbase while open
* Open, both series gates sit at vdda, so the thick-oxide device on in is beyond cutoff with no
* gate current, and the thin-oxide device leaks into t, which the hold switch ties to vbase.
xmsinv_n settle_b settle vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xmsinv_p settle_b settle vdda vdda sg13_lv_pmos w=1u l=0.13u
xmst_in in settle_b t vbase sg13_hv_pmos w=0.3u l=8u         ; thick oxide, off conductance at the model's 1e-15 S floor
xmst_out t settle_b out vbase sg13_lv_pmos w=1u l=0.13u
xmst_hold t settle vbase vbase sg13_lv_pmos w=0.5u l=0.13u   ; on while settle is low
.ends ca_core
