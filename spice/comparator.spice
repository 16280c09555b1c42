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
xtail tail ibc vdda vdda sg13_lv_pmos w=10u l=4u ng=2 $ 0.5 uA, 0.12 V headroom at slow_cold
xload out2 ibc vdda vdda sg13_lv_pmos w=5u l=4u $ 0.25 uA, half the diode

* stage 1, pair in its own well on the tail
* Gate tunnelling of the pair leaks pA onto X and Y, roughly in proportion to W, so W is
* kept at the least that holds the offset.
xinx out1 x tail tail sg13_lv_pmos w=12u l=2u ng=2 $ 24 um2 for matching, weak inversion
xiny mir y tail tail sg13_lv_pmos w=12u l=2u ng=2 $ twin of xinx
xmird mir mir vssa vssa sg13_lv_nmos w=2u l=40u $ 80 um2, low gm against the pair
xmiro out1 mir vssa vssa sg13_lv_nmos w=2u l=40u $ twin of xmird

* stage 2 and output inverter
xcs out2 out1 vssa vssa sg13_lv_nmos w=0.5u l=10u $ same W/L as the mirror, small gate on out1
xoutn comp out2 vssa vssa sg13_lv_nmos w=0.3u l=2u $ long, caps crossover current
xoutp comp out2 vdda vdda sg13_lv_pmos w=0.6u l=2u $ long, caps crossover current

* estimated wire
cwx x vssa 5f
cwy y vssa 5f
cws s vssa 5f
.ends comparator
