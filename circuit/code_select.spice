.subckt sylvect_select_bit VDD VSS EN ENB ON ONB LOOP PIN OUT

* LATCH, TRANSPARENT WHILE THE LOOP ACTS
* It keeps the loop's code when DVDD, the clock or the calibration goes away.
XTIN HELD ON LOOP VSS sg13_hv_nmos w=0.5u l=0.45u
XTINP HELD ONB LOOP VDD sg13_hv_pmos w=0.5u l=0.45u
XINV1N HELDB HELD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINV1P HELDB HELD VDD VDD sg13_hv_pmos w=1u l=0.45u
XINV2N BACK HELDB VSS VSS sg13_hv_nmos w=0.3u l=1u ; weak feedback, overdriven by the input gate
XINV2P BACK HELDB VDD VDD sg13_hv_pmos w=0.3u l=1u
XTFB HELD ONB BACK VSS sg13_hv_nmos w=0.5u l=0.45u
XTFBP HELD ON BACK VDD sg13_hv_pmos w=0.5u l=0.45u

* TWO-WAY SELECT, EN HIGH TAKES THE LATCH
XINV3N LATCHED HELDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINV3P LATCHED HELDB VDD VDD sg13_hv_pmos w=1u l=0.45u
XTL MUX EN LATCHED VSS sg13_hv_nmos w=0.5u l=0.45u
XTLP MUX ENB LATCHED VDD sg13_hv_pmos w=0.5u l=0.45u
XTP MUX ENB PIN VSS sg13_hv_nmos w=0.5u l=0.45u
XTPP MUX EN PIN VDD sg13_hv_pmos w=0.5u l=0.45u

* OUTPUT TO THE MACRO'S CODE PIN
XOUT1N MUXB MUX VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XOUT1P MUXB MUX VDD VDD sg13_hv_pmos w=1u l=0.45u
XOUT2N OUT MUXB VSS VSS sg13_hv_nmos w=1u l=0.45u
XOUT2P OUT MUXB VDD VDD sg13_hv_pmos w=2u l=0.45u

* WIRE LOADS
CW1 HELD VSS 2f
CW2 MUX VSS 3f
CW3 OUT VSS 10f
.ends

.subckt sylvect_code_select VDD VSS EN ON L3 L2 L1 L0 D3 D2 D1 D0 C3 C2 C1 C0
XINVEN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVENP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.45u
XINVON ONB ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVONP ONB ON VDD VDD sg13_hv_pmos w=1u l=0.45u
Xbit3 VDD VSS EN ENB ON ONB L3 D3 C3 sylvect_select_bit
Xbit2 VDD VSS EN ENB ON ONB L2 D2 C2 sylvect_select_bit
Xbit1 VDD VSS EN ENB ON ONB L1 D1 C1 sylvect_select_bit
Xbit0 VDD VSS EN ENB ON ONB L0 D0 C0 sylvect_select_bit
.ends
