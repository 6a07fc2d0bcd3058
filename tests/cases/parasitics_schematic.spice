* The core as a schematic, with no wiring capacitance
.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Xdac VDD VSS IDAC D3 D2 D1 D0 n1 Y n2 X HOLD HOLDB sylvect_dac
Xcurrent VDD VSS AG Y X n1 n2 sylvect_current_buffer
Xvoltage VDD VSS VBP X ZSENSE Z OFF sylvect_voltage_buffer
.ends sylvect_core
