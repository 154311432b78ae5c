.subckt mt_loops vdda vddc vss outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb
* The OTA outputs (outa, outb) are ports apart from the gates that they drive (gp, g), for benches
* that open the loops there. vddc feeds the PTAT core alone, whose supply current benches read.

* BIAS
xbias vdda vss ib_ptat ib_vbe ib_cmp vcp mt_bias

* PTAT LOOP
xcore vddc vss gp vcp vsingle vtriple s0 s1 s2 s3 s0b s1b s2b s3b x xb mt_ptat_core
xstart vdda vss gp vtriple mt_startup
xota_ptat vdda vss vsingle vtriple outa c1_ptat ib_ptat sw swb mt_ota
xcomp_ptat c1_ptat outa vss mt_comp cw=18u cl=18u rl=500u

* VBE-TO-CURRENT LOOP
xota_vbe vdda vss vtriple rbe outb c1_vbe ib_vbe sw swb mt_ota
xcomp_vbe c1_vbe outb vss mt_comp cw=36u cl=36u rl=250u
xvbe vdda vss g rbe vcp ibe mt_vbe_conv

* WIRE LOADS
* Estimates for the routes between blocks, before layout.
xw_gp gp vss cparasitic c=30f
xw_g g vss cparasitic c=20f
xw_vsingle vsingle vss cparasitic c=15f
xw_vtriple vtriple vss cparasitic c=20f
xw_rbe rbe vss cparasitic c=15f
xw_ibe ibe vss cparasitic c=15f
xw_vcp vcp vss cparasitic c=30f
.ends mt_loops
