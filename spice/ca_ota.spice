* ca_ota: NMOS-input folded-cascode OTA, single-ended
.subckt ca_ota vdda vssa inp inn out vbn vcn vbp vcp

* tail and input pair
* inn drains the output-side fold node, so out falls as inn rises.
xmtail tail vbn vssa vssa sg13_lv_nmos w=18u l=8u ng=9    ; 9 bias units, 4.5 uA, 0.75 uA left for the output branch
* The pair is thick oxide because a thin-oxide gate on inn tunnels 0.2 to 1.8 pA over the
* corners, more than any DC path that meets the droop limit can carry within the baseline limit.
xminp fold1 inp tail vssa sg13_hv_nmos w=128u l=1u ng=16  ; W/L 128 keeps the tail above 0.1 V at slow_cold
xminn fold2 inn tail vssa sg13_hv_nmos w=128u l=1u ng=16  ; 128 um2 for flicker noise

* folding sources
* The folding sources and the PMOS cascodes sit in weak inversion, because at 1.08 V and 85 C
* they share only 0.28 V above vout 0.80 V.
xmsrc1 fold1 vbp vdda vdda sg13_lv_pmos w=192u l=4u ng=12  ; 3 uA, long for output resistance
xmsrc2 fold2 vbp vdda vdda sg13_lv_pmos w=192u l=4u ng=12

* PMOS cascodes
xmpc1 mirror vcp fold1 vdda sg13_lv_pmos w=64u l=2u ng=8   ; 0.8 uA, wide for headroom
xmpc2 out vcp fold2 vdda sg13_lv_pmos w=64u l=2u ng=8

* NMOS cascode mirror
xmnc1 mirror vcn low1 vssa sg13_lv_nmos w=32u l=4u ng=4  ; long, NMOS DIBL limits the gain
xmnc2 out vcn low2 vssa sg13_lv_nmos w=32u l=4u ng=4
xmlow1 low1 mirror vssa vssa sg13_lv_nmos w=32u l=16u ng=4 ; wide for low Vdsat, long for gain
xmlow2 low2 mirror vssa vssa sg13_lv_nmos w=32u l=16u ng=4
.ends ca_ota
