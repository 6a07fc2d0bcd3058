* Typed out by dac_arrays.tcl. Edit the script, not this file.
.subckt sylvect_dac_arrays VDD VSS NGATE PGATE Y N1 N2 X SN0 SN1 SN2 SN3 SP0 SP1 SP2 SP3

* Y SINK
XY_A0 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A1 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A2 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A3 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A4 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A5 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A6 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A7 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A8 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A9 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_A10 Y NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B0_0 Y_G0 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_S0 Y SN0 Y_G0 VSS sg13_hv_nmos w=0.5u l=0.5u
XY_B1_0 Y_G1 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B1_1 Y_G1 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_S1 Y SN1 Y_G1 VSS sg13_hv_nmos w=1u l=0.5u
XY_B2_0 Y_G2 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B2_1 Y_G2 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B2_2 Y_G2 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B2_3 Y_G2 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_S2 Y SN2 Y_G2 VSS sg13_hv_nmos w=2u l=0.5u
XY_B3_0 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_1 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_2 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_3 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_4 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_5 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_6 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_B3_7 Y_G3 NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XY_S3 Y SN3 Y_G3 VSS sg13_hv_nmos w=4u l=0.5u

* NODE 1
XN1_A0 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A1 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A2 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A3 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A4 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A5 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A6 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A7 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A8 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A9 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_A10 N1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B0_0 N1_G0 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_S0 N1 SP0 N1_G0 VDD sg13_hv_pmos w=1u l=0.5u
XN1_B1_0 N1_G1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B1_1 N1_G1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_S1 N1 SP1 N1_G1 VDD sg13_hv_pmos w=2u l=0.5u
XN1_B2_0 N1_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B2_1 N1_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B2_2 N1_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B2_3 N1_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_S2 N1 SP2 N1_G2 VDD sg13_hv_pmos w=4u l=0.5u
XN1_B3_0 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_1 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_2 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_3 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_4 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_5 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_6 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_B3_7 N1_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN1_S3 N1 SP3 N1_G3 VDD sg13_hv_pmos w=8u l=0.5u

* NODE 2
XN2_B0_0 N2_G0 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_S0 N2 SP0 N2_G0 VDD sg13_hv_pmos w=1u l=0.5u
XN2_B1_0 N2_G1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B1_1 N2_G1 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_S1 N2 SP1 N2_G1 VDD sg13_hv_pmos w=2u l=0.5u
XN2_B2_0 N2_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B2_1 N2_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B2_2 N2_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B2_3 N2_G2 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_S2 N2 SP2 N2_G2 VDD sg13_hv_pmos w=4u l=0.5u
XN2_B3_0 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_1 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_2 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_3 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_4 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_5 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_6 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_B3_7 N2_G3 PGATE VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XN2_S3 N2 SP3 N2_G3 VDD sg13_hv_pmos w=8u l=0.5u

* X SINK
XX_A0 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A1 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A2 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A3 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A4 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A5 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A6 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A7 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A8 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A9 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
XX_A10 X NGATE VSS VSS sg13_hv_nmos w=4u l=20u
.ends
