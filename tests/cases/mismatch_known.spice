* Cells for the mismatch groups, with the core as an extraction names its devices
.subckt mt_ptat_core vdda vss gp vcp vsingle vtriple s0 s1 s2 s3 s0b s1b s2b s3b x xb
X0 a0 gp vdda vdda sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=15u pre_layout=0
X1 b0 s0 single vss sg13_hv_nmos w=2u l=0.5u pre_layout=0
X2 topa ma vss rppd l=55u w=1u
X7 vss vss vss vss npn13g2 nx=1
Xqa qa qa vss vss npn13G2 Nx=1
Cw0 a0 gp 9.2e-16
Rfloat0 net_1 0 1e15
.ends mt_ptat_core

.subckt mt_ota vdda vss inp inn out c1 ib sw swb
xm1 d1 g1 tail tail sg13_hv_pmos w=30u l=4u ng=6 ; input pair
xml1 d1 mir vss vss sg13_hv_nmos w=6u l=12u
xcp1 tail vss cparasitic c=10f
.ends mt_ota

.subckt mt_comp c1 out vss cw=20u cl=20u rl=200u
xrz c1 mid vss rppd w=0.5u l={rl} b=0
xcc mid out cap_cmim w={cw} l={cl}
.ends mt_comp

.subckt mt_vbe_conv vdda vss g rbe vcp ibe
xmf pd g rbe vss sg13_hv_nmos w=2u l=2u
xr1 rbe vss vss rppd w=1u l=55u b=0
xmd pa pd vdda vdda sg13_hv_pmos w=3u l=15u
xkd pd vcp pa vdda sg13_hv_pmos w=3u l=3u
xmo po pd vdda vdda sg13_hv_pmos w=3u l=15u mm_ok=1
xko ibe vcp po vdda sg13_hv_pmos w=3u l=3u
.ends mt_vbe_conv

.subckt mt_integrator vdda vss gp vcp ibe int intb vc
XMP pa gp vdda vdda sg13_hv_pmos w=3u l=15u
xkp pd vcp pa vdda sg13_hv_pmos w=3u l=3u
xrn1 ibe ng vss rppd w=0.5u l=160u b=0
xnk ng ibe na vss sg13_hv_nmos w=8u l=1u
xnm na ng vss vss sg13_hv_nmos w=4u l=10u
xno no ng vss vss sg13_hv_nmos w=4u l=10u
xnc nd ibe no vss sg13_hv_nmos w=8u l=1u
xsp_c vc intb pd vdda sg13_hv_pmos w=1u l=0.5u
xdp1 dp dp vss vss sg13_hv_nmos w=4u l=1u
xc vc vss cap_cmim w=31.6u l=31.6u
.ends mt_integrator

.subckt mt_comparator vdda vss vc ib out
xm1 d1 vc tail tail sg13_hv_pmos w=2u l=0.5u
xcr ref vss cap_cmim w=4u l=4u
.ends mt_comparator

.subckt mt_lvlup vdda vddd vss in out outb preset_a preset_b
xna na inb vss vss sg13_hv_nmos
+ w=4u l=0.5u ; wins against the pull-up
.ends mt_lvlup

.subckt mt_lvldn vdda vddd vss in out
xnb out mid vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends mt_lvldn

.subckt mt_bias vdda vss ib1 ib2 ib3 vcp
xr1 vdda nref vss rppd w=0.5u l=250u b=0
xmref nref nref vss vss sg13_hv_nmos w=2u l=8u
.ends mt_bias

.subckt mt_startup vdda vss gp vtriple
xmi vdda en vtriple vss sg13_hv_nmos w=0.5u l=20u
.ends mt_startup

.subckt mt_pair vdda vss inp inn out c1 ib sw swb
xa vdda vss inp inn out c1 ib sw swb mt_ota
.ends mt_pair
