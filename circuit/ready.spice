.subckt sylvect_ready VDD VSS IREF ACTIVE READY

* The detector is biased only while a calibration is asked for, so it adds nothing to the idle current.
XINVA ACTIVEB ACTIVE VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVAP ACTIVEB ACTIVE VDD VDD sg13_hv_pmos w=1u l=0.45u

* PRESENCE OF IREF
* ABSENT is pulled down by a copy of IREF and up by a fixed leak, as in the filter's own power-down detector.
XMCOPY ABSENT IREF COPYS VSS sg13_hv_nmos w=10u l=20u ng=2 ; a quarter of the IREF diode, several times the leak
XMCOPYSW COPYS ACTIVE VSS VSS sg13_hv_nmos w=1u l=0.45u
XMLEAK ABSENT VSS LEAKS VDD sg13_hv_pmos w=0.5u l=100u ; 0.3 to 0.7 uA
XMLEAKSW LEAKS ACTIVEB VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPARK ABSENT ACTIVE VDD VDD sg13_hv_pmos w=0.5u l=0.45u ; reads absent while idle

* SUPPLY GOOD
* SUPPLY sits two PMOS diode drops below VDD while a 0.5 uA copy of IREF pulls it down, and crosses the
* threshold of the skewed inverter below near VDD = 2.4 V at tt.
XMD1 SUPPLY1 SUPPLY1 VDD VDD sg13_hv_pmos w=4u l=2u
XMD2 SUPPLY SUPPLY SUPPLY1 VDD sg13_hv_pmos w=4u l=2u
XMPULL SUPPLY IREF PULLS VSS sg13_hv_nmos w=2u l=20u ; a twentieth of the IREF diode
XMPULLSW PULLS ACTIVE VSS VSS sg13_hv_nmos w=1u l=0.45u
XMLOWN LOW SUPPLY VSS VSS sg13_hv_nmos w=1u l=1u
XMLOWP LOW SUPPLY VDD VDD sg13_hv_pmos w=0.3u l=20u ; weak, so the threshold sits low and the through current is small

* READY = ACTIVE and not ABSENT and not LOW
XMN1 NREADY ACTIVE N1 VSS sg13_hv_nmos w=1u l=0.45u
XMN2 N1 ABSENTB N2 VSS sg13_hv_nmos w=1u l=0.45u
XMN3 N2 LOWB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP1 NREADY ACTIVE VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XMP2 NREADY ABSENTB VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XMP3 NREADY LOWB VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XINVAB ABSENTB ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVABP ABSENTB ABSENT VDD VDD sg13_hv_pmos w=1u l=0.45u
XINVL LOWB LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVLP LOWB LOW VDD VDD sg13_hv_pmos w=1u l=0.45u
XINVRN READY NREADY VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XINVRP READY NREADY VDD VDD sg13_hv_pmos w=1u l=0.45u

* WIRE LOADS
CW1 ABSENT VSS 3f
CW2 SUPPLY VSS 3f
CW3 LOW VSS 2f
CW4 NREADY VSS 2f
CW5 READY VSS 5f
.ends
