* comparator: charge-domain sample against the ramp, two stages and an inverter
.subckt comparator vdda vssa vout vbase ramp vrst az sel comp ibc

* sel complement
xinvsn selb sel vssa vssa sg13_lv_nmos w=0.5u l=0.13u $ logic, short
xinvsp selb sel vdda vdda sg13_lv_pmos w=1u l=0.13u $ logic, short

* plate S: vout while sel = 0, vbase while sel = 1
xtgon vout selb s vssa sg13_lv_nmos w=1u l=0.13u $ switch, settles 1 pF in ns
xtgop vout sel s vdda sg13_lv_pmos w=2u l=0.13u $ switch, upper half of vout range
xtgbn vbase sel s vssa sg13_lv_nmos w=1u l=0.13u $ same as the vout gate
xtgbp vbase selb s vdda sg13_lv_pmos w=2u l=0.13u $ same as the vout gate

* C_S, C_R and dummies, top plates on X and Y
* Dummies go to vssa, the reference of every level, so vdda ripple has no path onto X or Y.
xcs1 x s cap_cmim w=14.8u l=14.8u $ C_S unit
xcs2 x s cap_cmim w=14.8u l=14.8u $ C_S unit
xcs3 x s cap_cmim w=14.8u l=14.8u $ C_S unit
xcdx1 x vssa cap_cmim w=14.8u l=14.8u $ dummy unit
xcdx2 x vssa cap_cmim w=14.8u l=14.8u $ dummy unit
xcdx3 x vssa cap_cmim w=14.8u l=14.8u $ dummy unit
xcr1 y ramp cap_cmim w=14.8u l=14.8u $ C_R unit
xcr2 y ramp cap_cmim w=14.8u l=14.8u $ C_R unit
xcr3 y ramp cap_cmim w=14.8u l=14.8u $ C_R unit
xcdy1 y vssa cap_cmim w=14.8u l=14.8u $ dummy unit
xcdy2 y vssa cap_cmim w=14.8u l=14.8u $ dummy unit
xcdy3 y vssa cap_cmim w=14.8u l=14.8u $ dummy unit

* X and Y reset
* Minimum length on purpose: the short device has the higher threshold and leaks about
* 0.3 pA at fast_hot with 0.2 V across it, five times less than an L = 1 um switch.
xrstx x az vrst vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum, least leakage
xrsty y az vrst vssa sg13_lv_nmos w=0.15u l=0.13u $ twin of the X switch

* bias diode on ibc and its mirrors
xbias ibc ibc vdda vdda sg13_lv_pmos w=10u l=4u ng=2 $ 0.5 uA, low overdrive
xsrcx sx ibc vdda vdda sg13_lv_pmos w=6.5u l=15u $ about 87 nA, 7 of them for the level shift, so sx slews onto the larger pair in a few us
xsrcy sy ibc vdda vdda sg13_lv_pmos w=6.5u l=15u $ twin of xsrcx
xnfeed nbias ibc vdda vdda sg13_lv_pmos w=2u l=4u $ about 0.1 uA into the NMOS diode
xndio nbias nbias vssa vssa sg13_lv_nmos w=2u l=10u $ NMOS bias diode
xtail tail nbias vssa vssa sg13_lv_nmos w=4u l=10u $ twice the diode, about 0.28 uA
xload out2 nbias vssa vssa sg13_lv_nmos w=2u l=10u $ same as the diode, about 0.14 uA

* stage 1, one source follower on each of X and Y
* A differential pair on X and Y leaves one gate in an on device and the other in an
* off device during the ramp, and their unequal tunnelling spreads the trip error. Each
* follower here runs at its own fixed current whatever the other side does, so the two
* gates leak alike and the difference cancels at the trip.
* Offset bought with area, not stored while az is high (that needs a compensated loop over three stages).
* Each follower's drain is held a fixed step below its own source by a cascode, so the gate sees the
* same Vgs and Vgd at every sample level and its tunnelling no longer bends the trip error. With
* both drains on one NMOS diode the spread at the slow slope was 3.8 mV at fast_hot.
xfx dx x sx sx sg13_lv_pmos w=5u l=4u $ 20 um2 for matching, the old 1u/3u current density
xfy dy y sy sy sg13_lv_pmos w=5u l=4u $ twin of xfx
xqx gx gx sx sx sg13_lv_pmos w=0.15u l=8u $ narrow and long, so its drop at 7 nA exceeds the cascode's Vgs
xqy gy gy sy sy sg13_lv_pmos w=0.15u l=8u $ twin of xqx
xkx gx nbias vssa vssa sg13_lv_nmos w=0.3u l=40u $ 6 to 9 nA, under a tenth of the follower current
xky gy nbias vssa vssa sg13_lv_nmos w=0.3u l=40u $ twin of xkx
xcx vssa gx dx dx sg13_lv_pmos w=12u l=2u $ wide for a low Vgs, leaves the follower 0.11 to 0.14 V
xcy vssa gy dy dy sg13_lv_pmos w=12u l=2u $ twin of xcx

* stage 2, NMOS pair on the follower outputs with a PMOS mirror
xpx out1 sx tail vssa sg13_lv_nmos w=6u l=24u $ 144 um2 for matching, long for a large Vgs
xpy mir sy tail vssa sg13_lv_nmos w=6u l=24u $ twin of xpx
xmird mir mir vdda vdda sg13_lv_pmos w=32u l=4u ng=2 $ weak inversion, keeps the pair's drains high; 16 um fingers, wider ones have a higher Vt in the kit
xmiro out1 mir vdda vdda sg13_lv_pmos w=32u l=4u ng=2 $ twin of xmird

* stage 3 and output inverter
xcs out2 out1 vdda vdda sg13_lv_pmos w=8u l=2u $ half the mirror's W/L; stage 2's gain leaves under 0.3 mV of this imbalance at X
xoutn comp out2 vssa vssa sg13_lv_nmos w=0.3u l=2u $ long, caps crossover current
xoutp comp out2 vdda vdda sg13_lv_pmos w=0.6u l=2u $ long, caps crossover current

* estimated wire
cwx x vssa 5f
cwy y vssa 5f
cws s vssa 5f
.ends comparator
