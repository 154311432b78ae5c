Bias currents and cascode gate over the analog supply range
.include ../../cells/mt_bias.spice

* SUPPLY
vsupply vdda 0 {vdd}

* DEVICE
xbias vdda 0 ib_ptat ib_vbe ib_cmp vcp mt_bias
xw_vcp vcp 0 cparasitic c=30f

* LOADS
* Each output feeds the PMOS diode that takes it in mt_ota or mt_comparator. The 0 V sources read
* the currents.
vsense_ptat vdda sense_ptat 0
vsense_vbe vdda sense_vbe 0
vsense_cmp vdda sense_cmp 0
xload_ptat ib_ptat ib_ptat sense_ptat vdda sg13_hv_pmos w=2u l=8u
xload_vbe ib_vbe ib_vbe sense_vbe vdda sg13_hv_pmos w=2u l=8u
xload_cmp ib_cmp ib_cmp sense_cmp vdda sg13_hv_pmos w=2u l=8u

.control
set num_threads=1
dc vsupply 2.95 3.65 0.01

let i_ptat = 1e6*i(vsense_ptat)
let i_vbe = 1e6*i(vsense_vbe)
let i_cmp = 1e6*i(vsense_cmp)
let vcp_drop = v(vdda) - v(vcp)
meas dc ib_ptat_3v0_ua find i_ptat at=3.0
meas dc ib_ptat_3v3_ua find i_ptat at=3.3
meas dc ib_ptat_3v6_ua find i_ptat at=3.6
meas dc ib_vbe_3v0_ua find i_vbe at=3.0
meas dc ib_vbe_3v3_ua find i_vbe at=3.3
meas dc ib_vbe_3v6_ua find i_vbe at=3.6
meas dc ib_cmp_3v0_ua find i_cmp at=3.0
meas dc ib_cmp_3v3_ua find i_cmp at=3.3
meas dc ib_cmp_3v6_ua find i_cmp at=3.6
meas dc vcp_3v0_v find v(vcp) at=3.0
meas dc vcp_3v3_v find v(vcp) at=3.3
meas dc vcp_3v6_v find v(vcp) at=3.6
meas dc vcp_drop_3v0_v find vcp_drop at=3.0
meas dc vcp_drop_3v6_v find vcp_drop at=3.6

* SLOPES
let slope_ptat = 100*(ib_ptat_3v6_ua - ib_ptat_3v0_ua)/(0.6*ib_ptat_3v3_ua)
let slope_vbe = 100*(ib_vbe_3v6_ua - ib_vbe_3v0_ua)/(0.6*ib_vbe_3v3_ua)
let slope_cmp = 100*(ib_cmp_3v6_ua - ib_cmp_3v0_ua)/(0.6*ib_cmp_3v3_ua)
echo "slope_ptat_pct_per_v = $&slope_ptat"
echo "slope_vbe_pct_per_v = $&slope_vbe"
echo "slope_cmp_pct_per_v = $&slope_cmp"
.endc
.end
