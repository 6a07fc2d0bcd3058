* The core alone
.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Cw1 Y VSS 460f
Cw2 X VSS 570f
Cw3 n2 VSS 173f
Cw4 Z VSS 106f
.ends sylvect_core
