.subckt mt_ptat_core vdda vss gp vcp vsingle vtriple s0 s1 s2 s3 s0b s1b s2b s3b x xb

* UNIT SOURCES
* Long units keep the current mismatch well under 1%, so the second-order DEM residual stays small.
xu0 a0 gp vdda vdda sg13_hv_pmos w=3u l=15u  ; long for matching, about 1 uA at 27 C
xu1 a1 gp vdda vdda sg13_hv_pmos w=3u l=15u  ; as xu0
xu2 a2 gp vdda vdda sg13_hv_pmos w=3u l=15u  ; as xu0
xu3 a3 gp vdda vdda sg13_hv_pmos w=3u l=15u  ; as xu0
xk0 b0 vcp a0 vdda sg13_hv_pmos w=3u l=3u  ; cascode, holds the unit Vds against VDDA
xk1 b1 vcp a1 vdda sg13_hv_pmos w=3u l=3u  ; as xk0
xk2 b2 vcp a2 vdda sg13_hv_pmos w=3u l=3u  ; as xk0
xk3 b3 vcp a3 vdda sg13_hv_pmos w=3u l=3u  ; as xk0
* UNIT STEERING
xss0 single s0 b0 vss sg13_hv_nmos w=2u l=0.5u  ; wide enough to stay on at 0.8 V source
xst0 triple s0b b0 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xss1 single s1 b1 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xst1 triple s1b b1 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xss2 single s2 b2 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xst2 triple s2b b2 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xss3 single s3 b3 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
xst3 triple s3b b3 vss sg13_hv_nmos w=2u l=0.5u  ; as xss0
* JUNCTION EXCHANGE
xxta qa xb triple vss sg13_hv_nmos w=2u l=0.5u  ; in series with a current source, so its Ron does not matter
xxsb topb xb single vss sg13_hv_nmos w=2u l=0.5u  ; as xxta
xxtb qb x triple vss sg13_hv_nmos w=2u l=0.5u  ; as xxta
xxsa topa x single vss sg13_hv_nmos w=2u l=0.5u  ; as xxta
* SENSE SWITCHES
xvta vtriple xb qa vss sg13_hv_nmos w=1u l=0.5u  ; no current, small for little charge
xvsb vsingle xb topb vss sg13_hv_nmos w=1u l=0.5u  ; as xvta
xvtb vtriple x qb vss sg13_hv_nmos w=1u l=0.5u  ; as xvta
xvsa vsingle x topa vss sg13_hv_nmos w=1u l=0.5u  ; as xvta
* R_PTAT UNITS
* Each bar is about 14.2 kohm, half of VT*ln3/1uA at 27 C.
xra1 topa ma vss rppd w=1u l=55u b=0  ; one R_PTAT unit, about 14.2 kohm
xra2 ma qa vss rppd w=1u l=55u b=0  ; second unit
xrb1 topb mb vss rppd w=1u l=55u b=0  ; as xra1
xrb2 mb qb vss rppd w=1u l=55u b=0  ; as xra1
* JUNCTIONS
xqa qa qa vss vss npn13G2 Nx=1  ; single emitter, the kit cell
xqb qb qb vss vss npn13G2 Nx=1  ; identical to QA
.ends mt_ptat_core
