.include bias.spice
.include dac.spice
.include current_buffer.spice
.include voltage_buffer.spice
.include power_down.spice

.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Xbias VDD VSS IREF VBP IDAC sylvect_bias
Xdac VDD VSS IDAC D3 D2 D1 D0 N1 Y N2 X HOLD HOLDB sylvect_dac
Xcurrent VDD VSS AG Y X N1 N2 sylvect_current_buffer
Xvoltage VDD VSS VBP X ZSENSE Z OFF sylvect_voltage_buffer
Xpower VDD VSS IREF VBP OFF HOLD HOLDB sylvect_power_down
.ends sylvect_core
