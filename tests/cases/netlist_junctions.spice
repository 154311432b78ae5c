.subckt mt_ptat_core vdda vss qa qb
xra1 topa qa vss rppd w=1u l=55u b=0
xqa qa qa vss vss npn13G2 nx=1
xqb qb qb vss vss npn13G2 nx=1
xc5 qa vss cparasitic c=10f
.ends mt_ptat_core
