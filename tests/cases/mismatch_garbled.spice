* A subcircuit left open before the next one starts
.subckt mt_ptat_core vdda vss gp
xqa qa qa vss vss npn13G2 Nx=1
.subckt mt_ota vdda vss inp inn out
xm1 d1 g1 tail tail sg13_hv_pmos w=30u l=4u
.ends mt_ota
