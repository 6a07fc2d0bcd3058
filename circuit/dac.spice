.subckt sylvect_dac VDD VSS IDAC D3 D2 D1 D0 N1 Y N2 X HOLD HOLDB

* PMOS UNIT REFERENCE
* IDAC is the PMOS diode. The reference holds 16 units' area, as eight devices of two units' fingers
* (10 um each, as in the unit) that the layout can spread over the array: with two units these weak-inversion
* PMOS and their copy led sigma(f0) (sensitivity bench, see the design notes).
XPREF0 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; two units' fingers, so the eight carry 16 Iu
XPREF1 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF2 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF3 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF4 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF5 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF6 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0
XPREF7 IDAC IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPREF0

* NMOS UNIT REFERENCE
* The PMOS diode in series takes one Vsg off the copy, which brings the copy's
* drain voltage closer to that of the node-2 units and cuts the NMOS-to-PMOS unit
* error from 0.8 % to about 0.5 %. Copy and NMOS diode hold 16 units each, for the
* same reason as the PMOS reference. NDIODE is the NMOS diode.
XPCOPY0 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; two PMOS units' fingers; the eight feed 16 NMOS units
XPCOPY1 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY2 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY3 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY4 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY5 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY6 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPCOPY7 NCOPY IDAC VDD VDD sg13_hv_pmos w=40u l=4u ng=4 ; as XPCOPY0
XPSHIFT NDIODE NDIODE NCOPY VDD sg13_hv_pmos w=160u l=2u ng=16 ; level shift only, W/L scaled with its current
XNREF0 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; two units' fingers (4 um each), so the sinks copy 1:1
XNREF1 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF2 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF3 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF4 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF5 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF6 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0
XNREF7 NDIODE NDIODE VSS VSS sg13_hv_nmos w=8u l=20u ng=2 ; as XNREF0

* GATE LINES
* The unit gates hang on the diodes through about 40 squares of fully-on channel, which carries no DC, so the
* lines float on their own capacitance at f0. Tied straight to the 16-unit diodes, the node-2 and Y signals on
* the units' Cgd came back as unit current and took 2 % off f0 at code 15 (see the design notes).
XPISO PGATE VSS IDAC VDD sg13_hv_pmos w=0.5u l=20u ; gate at VSS: 1.0 MOhm at slow_hot, so the line's pole sits near 30 kHz, far below f0
XNISO NGATE VDD NDIODE VSS sg13_hv_nmos w=0.5u l=20u ; gate at VDD: 0.4 MOhm at slow_hot, the line's pole near 60 kHz

* GATE-LINE SHORTS
* Closed while IREF is absent and for 12 to 17 us after it returns, so the lines settle on their diodes'
* gm and not through the isolation channels above, which take about 6 us a time constant.
XPSHORT PGATE HOLDB IDAC VDD sg13_hv_pmos w=1u l=0.5u ; small, so its charge moves Z by under 0.3 mV when it opens
XNSHORT NGATE HOLD NDIODE VSS sg13_hv_nmos w=1u l=0.5u ; as XPSHORT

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
XARRAYS VDD VSS NGATE PGATE Y N1 N2 X DP0 DP1 DP2 DP3 DB0 DB1 DB2 DB3 sylvect_dac_arrays
.ends

.include dac_arrays.spice
