.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
XMSTUB VDD AG VSS VSS sg13_hv_nmos w=1u l=1u
.ends
