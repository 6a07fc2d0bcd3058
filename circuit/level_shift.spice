.subckt sylvect_shift_up VDD VSS DVDD DVSS IN OUT

* INPUT INVERTER ON DVDD
XINVN INB IN DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XINVP INB IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u

* LATCH
XPULLA PULLA IN VSS VSS sg13_hv_nmos w=4u l=0.45u
XPULLB PULLB INB VSS VSS sg13_hv_nmos w=4u l=0.45u
XLOADA PULLA PULLB VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XLOADB PULLB PULLA VDD VDD sg13_hv_pmos w=0.5u l=0.45u
* Holds PULLA high, so OUT low, while DVDD is absent and both pull-downs are off. It carries current
* only while IN is high, and its gate on DVDD cuts that to about a third. At the kit's least width
* (0.15 um) the transient stalled on PULLA at DVDD 1.32 V.
XDEFAULT PULLA DVDD VDD VDD sg13_hv_pmos w=0.3u l=100u

* OUTPUT INVERTER
XOUTN OUT PULLA VSS VSS sg13_hv_nmos w=1u l=0.45u
XOUTP OUT PULLA VDD VDD sg13_hv_pmos w=2u l=0.45u
Cwire_pulla PULLA VSS 1f
Cwire_pullb PULLB VSS 1f
.ends

.subckt sylvect_shift_down VDD VSS DVDD DVSS IN OUT

* HV INVERTER ON DVDD
* Thick-oxide gates take the 3.3 V input, and the drains never leave the DVDD rail. With VDD absent
* the input sits at VSS, so INB is high and OUT low.
XINN INB IN DVSS DVSS sg13_hv_nmos w=1u l=0.45u
XINP INB IN DVDD DVDD sg13_hv_pmos w=4u l=0.45u

* OUTPUT INVERTER
XOUTN OUT INB DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XOUTP OUT INB DVDD DVDD sg13_lv_pmos w=1u l=0.13u
Cwire_inb INB DVSS 1f
.ends
