.subckt sylvect_dac VDD VSS IDAC D3 D2 D1 D0 N1 Y N2 X

* PMOS UNIT REFERENCE
* IDAC is the PMOS unit gate
XPREF0 IDAC IDAC VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; two units, so IDAC carries 2 Iu
XPREF1 IDAC IDAC VDD VDD sg13_hv_pmos w=20u l=4u ng=2

* NMOS UNIT REFERENCE
* The PMOS diode in series takes one Vsg off the copy, which brings the copy's
* drain voltage closer to that of the node-2 units and cuts the NMOS-to-PMOS unit
* error from 0.8 % to about 0.5 %.
XPCOPY0 NCOPY IDAC VDD VDD sg13_hv_pmos w=20u l=4u ng=2 ; two PMOS units feed two NMOS units
XPCOPY1 NCOPY IDAC VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XPSHIFT NGATE NGATE NCOPY VDD sg13_hv_pmos w=40u l=4u ng=4 ; level shift only, size not critical
XNREF0 NGATE NGATE VSS VSS sg13_hv_nmos w=4u l=20u ; unit size, so the sinks copy 1:1
XNREF1 NGATE NGATE VSS VSS sg13_hv_nmos w=4u l=20u

* PIN INVERTERS
* small hv logic, because the code is static and the gates see only switch gates
XINV0N DB0 D0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XINV0P DB0 D0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XINV1N DB1 D1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XINV1P DB1 D1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XINV2N DB2 D2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XINV2P DB2 D2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XINV3N DB3 D3 VSS VSS sg13_hv_nmos w=1u l=0.5u
XINV3P DB3 D3 VDD VDD sg13_hv_pmos w=2u l=0.5u

* SWITCH DRIVERS
XDRV0N DP0 DB0 VSS VSS sg13_hv_nmos w=1u l=0.5u
XDRV0P DP0 DB0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XDRV1N DP1 DB1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XDRV1P DP1 DB1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XDRV2N DP2 DB2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XDRV2P DP2 DB2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XDRV3N DP3 DB3 VSS VSS sg13_hv_nmos w=1u l=0.5u
XDRV3P DP3 DB3 VDD VDD sg13_hv_pmos w=2u l=0.5u

* UNIT ARRAYS
XARRAYS VDD VSS NGATE IDAC Y N1 N2 X DP0 DP1 DP2 DP3 DB0 DB1 DB2 DB3 sylvect_dac_arrays
.ends

.include dac_arrays.spice
