* bias_gen: OTA bias lines and 0.5 uA sinks for comparator and ramp, from iref
.subckt bias_gen vdda vssa iref vbn vcn vbp vcp ibc ibr

* reference: stacked diodes
* iref sits one cascode Vgs above vbn and drives every cascode gate here, so each sink's bottom device
* sees exactly the reference's Vds (vbn). The branches feed forward only and need no start-up.
xmnref_c iref iref vbn vssa sg13_lv_nmos w=4u l=1u      ; cascode diode
xmnref vbn vbn vssa vssa sg13_lv_nmos w=2u l=8u         ; NMOS unit 0.5 uA, long for matching

* vcp line
xmncp_c vcp iref ncp vssa sg13_lv_nmos w=4u l=1u
xmncp ncp vbn vssa vssa sg13_lv_nmos w=2u l=8u
xmpcp vcp vcp vdda vdda sg13_lv_pmos w=6u l=8u          ; sets the folding source's Vds, 0.14 V at ff, 1.08 V, 85 C

* vbp line, wide-swing diode
xmnbp_c vbp iref nbp vssa sg13_lv_nmos w=4u l=1u
xmnbp nbp vbn vssa vssa sg13_lv_nmos w=2u l=8u
xmpbp_c vbp vcp pbp vdda sg13_lv_pmos w=8u l=2u         ; cascode
xmpbp pbp vbp vdda vdda sg13_lv_pmos w=32u l=4u ng=2    ; PMOS unit 0.5 uA, 16 um fingers like the folding sources

* vcn line
xmpcn pcn vbp vdda vdda sg13_lv_pmos w=32u l=4u ng=2
xmpcn_c vcn vcp pcn vdda sg13_lv_pmos w=8u l=2u
xmncn vcn vcn vssa vssa sg13_lv_nmos w=1u l=6u          ; dense diode, sets OTA mirror Vds

* comparator and ramp sinks
xmnc_c ibc iref nc vssa sg13_lv_nmos w=4u l=1u
xmnc nc vbn vssa vssa sg13_lv_nmos w=2u l=8u
xmnr_c ibr iref nr vssa sg13_lv_nmos w=4u l=1u
xmnr nr vbn vssa vssa sg13_lv_nmos w=2u l=8u

* decoupling
xcbn vbn vssa cap_cmim w=10u l=10u
xccn vcn vssa cap_cmim w=10u l=10u
xcbp vbp vdda cap_cmim w=10u l=10u
xccp vcp vdda cap_cmim w=10u l=10u
.ends bias_gen
