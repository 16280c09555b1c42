* bias_gen alone, ibc and ibr loaded by PMOS diodes

vdda vdda 0 {vdd}
vmeas vdda vdda_bias 0
iref vdda_bias iref 0.5u

xbias vdda_bias 0 iref vbn vcn vbp vcp ibc ibr bias_gen

* comparator and ramp input diodes
xmdc ibc_d ibc_d vdda vdda sg13_lv_pmos w=4u l=4u
xmdr ibr_d ibr_d vdda vdda sg13_lv_pmos w=4u l=4u
vsc ibc_d ibc 0
vsr ibr_d ibr 0

.control
save vbn vcn vbp vcp ibc ibr i(vmeas) i(vsc) i(vsr)

* a failed measure leaves the sentinel, never an old value
let ibc_a = -1
let ibr_a = -1
let idd_a = -1
let vbn_v = -1
let vcn_v = -1
let vbp_v = -1
let vcp_v = -1

tran 0.2u 100u
meas tran ibc_a avg i(vsc) from=80u to=100u
meas tran ibr_a avg i(vsr) from=80u to=100u
meas tran idd_a avg i(vmeas) from=80u to=100u
meas tran vbn_v avg v(vbn) from=80u to=100u
meas tran vcn_v avg v(vcn) from=80u to=100u
meas tran vbp_v avg v(vbp) from=80u to=100u
meas tran vcp_v avg v(vcp) from=80u to=100u

let ibc_ua = ibc_a * 1e6
let ibr_ua = ibr_a * 1e6
let idd_ua = idd_a * 1e6
echo "ibc_ua = $&ibc_ua"
echo "ibr_ua = $&ibr_ua"
echo "idd_ua = $&idd_ua"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
.endc
.end
