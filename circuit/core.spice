.include bias.spice
.include dac.spice
.include current_buffer.spice
.include voltage_buffer.spice

.subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Xbias VDD VSS IREF VBP IDAC sylvect_bias
Xdac VDD VSS IDAC D3 D2 D1 D0 N1 Y N2 X sylvect_dac
Xcurrent VDD VSS AG Y X N1 N2 sylvect_current_buffer
Xvoltage VDD VSS VBP X ZSENSE Z sylvect_voltage_buffer

* WIRE LOADS
* Estimated routing capacitance to substrate. Remove this section once the core is drawn and extracted.
Cwire_y Y VSS 50f
Cwire_x X VSS 40f
Cwire_n1 N1 VSS 40f
Cwire_n2 N2 VSS 30f
Cwire_z Z VSS 40f
Cwire_zsense ZSENSE VSS 10f
Cwire_vbp VBP VSS 30f
Cwire_idac IDAC VSS 20f
.ends sylvect_core
