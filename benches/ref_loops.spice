.subckt ref_loops vdda vss outa gp outb g vsingle vtriple rbe ibe vcp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb
+ cwa=18u cla=18u rla=500u cwb=36u clb=36u rlb=250u
* The OTA outputs (outa, outb) and the gates that they drive (gp, g) are separate ports, so that
* loop_pm can open each loop there.

* BIAS
xbias vdda vss iba ibb ibc vcp mt_bias

* PTAT LOOP
xcore vdda vss gp vcp vsingle vtriple s0 s1 s2 s3 s0b s1b s2b s3b x xb mt_ptat_core
xstart vdda vss gp vtriple mt_startup
xota vdda vss vsingle vtriple outa c1a iba sw swb mt_ota
xcmpa c1a outa vss mt_comp cw={cwa} cl={cla} rl={rla}

* VBE LOOP
xotb vdda vss vtriple rbe outb c1b ibb sw swb mt_ota
xcmpb c1b outb vss mt_comp cw={cwb} cl={clb} rl={rlb}
xconv vdda vss g rbe vcp ibe mt_vbe_conv

* INTEGRATOR INPUTS
xcopy cpa gp vdda vdda sg13_hv_pmos w=3u l=15u
xcopk cpd vcp cpa vdda sg13_hv_pmos w=3u l=3u
xcopn cpd cpd vss vss sg13_hv_nmos w=2u l=10u
xibe ibe ibe vss vss sg13_hv_nmos w=2u l=10u

* COMPARATOR BIAS LOAD
xcmp ibc ibc vdda vdda sg13_hv_pmos w=2u l=8u

* WIRE LOADS
* Same estimates as the top level uses
xw_gp gp vss cparasitic c=30f
xw_g g vss cparasitic c=20f
xw_vsingle vsingle vss cparasitic c=15f
xw_vtriple vtriple vss cparasitic c=20f
xw_rbe rbe vss cparasitic c=15f
xw_ibe ibe vss cparasitic c=15f
xw_vcp vcp vss cparasitic c=30f
.ends ref_loops
