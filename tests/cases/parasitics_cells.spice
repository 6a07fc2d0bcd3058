* Both cells of the parasitics bench
.subckt sylvect VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z
Cw1 IIN VSS 400f
Cw2 xfilter_x IIN 50f
Cw3 xfilter_x VSS 0.5p
Cw4 VSS xfilter_xcore_n2 170f
Cw5 Z D0 4f
Cw6 Z VSS 0.1p
Cw7 VIN VSS 2p
Cw8 xfilter_agi VSS 1.2p
.ends sylvect

.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Cw1 Y VSS 460f
Cw2 X VSS 570f
Cw3 n2 VSS 173f
Cw4 Z VSS 106f
.ends sylvect_core
