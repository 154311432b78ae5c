.subckt mt_afe vdda vddd vss pm s0 s1 s2 s3 x swap cmp

* BIAS
xbias vdda vss ib_ptat ib_vbe ib_cmp vcp mt_bias

* PTAT LOOP
xcore vdda vss gp vcp vsingle vtriple s0h s1h s2h s3h s0hb s1hb s2hb s3hb xh xhb mt_ptat_core
xstart vdda vss gp vtriple mt_startup
xota_ptat vdda vss vsingle vtriple gp c1_ptat ib_ptat swh swhb mt_ota
xcomp_ptat c1_ptat gp vss mt_comp cw=18u cl=18u rl=500u

* VBE-TO-CURRENT LOOP
xota_vbe vdda vss vtriple rbe g c1_vbe ib_vbe swh swhb mt_ota
xcomp_vbe c1_vbe g vss mt_comp cw=36u cl=36u rl=250u
xvbe vdda vss g rbe vcp ibe mt_vbe_conv

* INTEGRATOR AND COMPARATOR
xint vdda vss gp vcp ibe inth inthb vc mt_integrator
xcmp vdda vss vc ib_cmp cmph mt_comparator

* LEVEL SHIFTERS
* Each comes up in the logic's reset state (DEM state 0, charging), so none flips once VDDD is valid.
xup_s0 vdda vddd vss s0 s0h s0hb vdda vss mt_lvlup
xup_s1 vdda vddd vss s1 s1h s1hb vss vdda mt_lvlup
xup_s2 vdda vddd vss s2 s2h s2hb vss vdda mt_lvlup
xup_s3 vdda vddd vss s3 s3h s3hb vss vdda mt_lvlup
xup_x vdda vddd vss x xh xhb vss vdda mt_lvlup
xup_swap vdda vddd vss swap swh swhb vss vdda mt_lvlup
xup_int vdda vddd vss pm inth inthb vdda vss mt_lvlup
xdn_cmp vdda vddd vss cmph cmp mt_lvldn

* WIRE LOADS
* Estimates for the routes between blocks, before layout.
xw_gp gp vss cparasitic c=30f
xw_g g vss cparasitic c=20f
xw_vsingle vsingle vss cparasitic c=15f
xw_vtriple vtriple vss cparasitic c=20f
xw_rbe rbe vss cparasitic c=15f
xw_ibe ibe vss cparasitic c=15f
xw_vcp vcp vss cparasitic c=30f
xw_vc vc vss cparasitic c=15f
xw_inth inth vss cparasitic c=10f
xw_inthb inthb vss cparasitic c=10f
xw_cmph cmph vss cparasitic c=10f
xw_swh swh vss cparasitic c=20f
xw_swhb swhb vss cparasitic c=20f
.ends mt_afe
