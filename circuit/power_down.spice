.subckt sylvect_power_down VDD VSS IREF VBP OFF HOLD HOLDB

* PRESENCE OF IREF
* OFF is pulled down by a copy of IREF and up by a fixed leak. With IREF present the copy sits in triode
* and carries only the leak, so the leak is all that the detector costs in operation.
XMCOPY OFF IREF VSS VSS sg13_hv_nmos w=10u l=20u ng=2 ; a quarter of the IREF diode, at least 2.8 times the leak at every corner
XMLEAK OFF VSS VDD VDD sg13_hv_pmos w=0.5u l=100u ; 0.29 to 0.72 uA over the corners

* SETTLING TIMER
* TIMER is held at VSS while IREF is absent and charges from the bias diode once it returns, so HOLD
* stays asserted for 12 to 17 us after the bias is back and the gate lines settle on their diodes.
XMTIME TIMER VBP VDD VDD sg13_hv_pmos w=0.5u l=8u ; about 30 nA from the 5 uA bias diode
XMRESET TIMER OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ; empties the 0.3 pF well within the 1 us that IREF takes to fall
XCT TIMER VSS cap_cmim w=14u l=14u ; 0.3 pF, HOLD falls 12 to 17 us after IREF returns, past the end of a 10 us supply ramp

* HOLD DRIVERS
XINVTN HOLD TIMER VSS VSS sg13_hv_nmos w=0.5u l=4u ; long, since TIMER crosses the threshold slowly
XINVTP HOLD TIMER VDD VDD sg13_hv_pmos w=0.5u l=4u ; as XINVTN
XINVHN HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=2u ; as XINVHP
XINVHP HOLDB HOLD VDD VDD sg13_hv_pmos w=0.5u l=2u ; weak, so the PMOS line switch opens slowly and injects little
.ends
