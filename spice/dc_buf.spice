* dc_buf: unity-gain buffer of out that drives the top of the DC path (stack and well ladder)
* It carries the well ladder's current, so the ladder can be wide without loading the OTA. Its
* offset moves only the long-term rest output, because the stack and the ladder hang from the same
* node and the wells keep tracking the stack. Conductances beside the devices are from the rest
* operating point at typ, 27 C (rest bench deck); there outb sits 1.66 mV above out.
.subckt dc_buf vdda vssa out outb vbn

* tail and input pair
xmtail tail vbn vssa vssa sg13_lv_nmos w=1u l=8u       ; half a bias unit: 0.25 uA, 0.12 uA a side
xminp x out tail vssa sg13_lv_nmos w=1u l=8u          ; small gate on out; its 50 nS gds sets the gain
xminn outb outb tail vssa sg13_lv_nmos w=1u l=8u      ; matches xminp

* PMOS mirror
xmp1 x x vdda vdda sg13_lv_pmos w=16u l=8u            ; long: 2.6 nS, far below the pair's gds
xmp2 outb x vdda vdda sg13_lv_pmos w=16u l=8u         ; matches xmp1
.ends dc_buf
