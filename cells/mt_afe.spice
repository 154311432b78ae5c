.subckt mt_afe vdda vddd vss pm s0 s1 s2 s3 x swap cmp

* LOOPS
* Each OTA output is joined to the gate that it drives, and the PTAT core runs from VDDA.
xloops vdda vdda vss gp gp g g vsingle vtriple rbe ibe vcp ib_cmp s0h s1h s2h s3h s0hb s1hb s2hb s3hb xh xhb swh swhb mt_loops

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
xw_vc vc vss cparasitic c=15f
xw_inth inth vss cparasitic c=10f
xw_inthb inthb vss cparasitic c=10f
xw_cmph cmph vss cparasitic c=10f
xw_swh swh vss cparasitic c=20f
xw_swhb swhb vss cparasitic c=20f
.ends mt_afe
