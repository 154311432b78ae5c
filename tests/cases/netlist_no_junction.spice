.subckt mt_bias vdda vss ib
xm1 ib ib vss vss sg13_hv_nmos w=2u l=8u
.ends mt_bias
