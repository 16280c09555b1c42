* dc_buf: unity-gain buffer of out that drives the top of the DC path (stack and well ladder)
* It carries the well ladder's current, so the ladder can be wide without loading the OTA. Its
* offset moves only the long-term rest output, because the stack and the ladder hang from the same
* node and the wells keep tracking the stack.
.subckt dc_buf vdda vssa out outb vbase vbn

* tail and input pair
xmtail tail vbn vssa vssa sg13_lv_nmos w=1u l=8u             ; about 0.12 uA from the vbn line
xminp x out tail vssa sg13_lv_nmos w=1u l=8u
xminn outb outb tail vssa sg13_lv_nmos w=1u l=8u

* PMOS mirror
xmp1 x x vdda vdda sg13_lv_pmos w=16u l=8u
xmp2 outb x vdda vdda sg13_lv_pmos w=16u l=8u
.ends dc_buf
