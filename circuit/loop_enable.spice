.subckt sylvect_loop_enable VDD VSS CLKH EN ACTIVE ON ONB

* EN AND ACTIVE
XENP1 ENB EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XENP2 ENB ACTIVE VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XENN1 ENB EN ENMID VSS sg13_hv_nmos w=0.5u l=0.45u
XENN2 ENMID ACTIVE VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XENAN ENABLE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XENAP ENABLE ENB VDD VDD sg13_hv_pmos w=1u l=0.45u

* CLOCK PHASES
XCKBN CKB CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCKBP CKB CLKH VDD VDD sg13_hv_pmos w=1u l=0.45u
XCKN CK CKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XCKP CK CKB VDD VDD sg13_hv_pmos w=1u l=0.45u

* CLOCK-PRESENT PUMP
* CS fills from ENABLE while CLKH is high and empties into PRESENT while it is low. A clock stopped in
* either state leaves no path from VDD, so PRESENT leaks away and draws nothing once it is down.
XFILL CS CKB ENABLE VDD sg13_hv_pmos w=0.5u l=0.45u
XDUMP PRESENT CK CS VDD sg13_hv_pmos w=0.5u l=0.45u
XCS VSS CS VSS VSS sg13_hv_nmos w=6u l=6u ; gate capacitor: a MIM plate on this node alone left the operating point singular
XCP PRESENT VSS cap_cmim w=20u l=20u
XLEAK PRESENT PRESENT VSS VSS sg13_hv_nmos w=0.5u l=50u
* Empties PRESENT once EN or ACTIVE falls. The leak alone leaves it near a threshold for a long time,
* with the detector inverter half on.
XCLEAR PRESENT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* DETECTION
* long, to limit the crossover current while PRESENT falls slowly
XDETN ABSENT PRESENT VSS VSS sg13_hv_nmos w=0.5u l=4u
XDETP ABSENT PRESENT VDD VDD sg13_hv_pmos w=0.5u l=4u
XONP1 ONMID ABSENT VDD VDD sg13_hv_pmos w=2u l=0.45u
XONP2 ON ENB ONMID VDD sg13_hv_pmos w=2u l=0.45u
XONN1 ON ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XONN2 ON ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XONBN ONB ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XONBP ONB ON VDD VDD sg13_hv_pmos w=1u l=0.45u

* WIRE LOADS
Cwire_ck CK VSS 2f
Cwire_ckb CKB VSS 2f
Cwire_absent ABSENT VSS 2f
Cwire_on ON VSS 10f
Cwire_onb ONB VSS 5f
.ends
