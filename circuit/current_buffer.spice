.subckt sylvect_current_buffer VDD VSS AG Y X N1 N2

* COMMON-GATE INPUT
XM1 N1 N1 AG VSS sg13_hv_nmos w=1280u l=1u ng=128 ; same as M2 so that Y sits at AG
XM2 N2 N1 Y VSS sg13_hv_nmos w=1280u l=1u ng=128 ; W/L of 1280 keeps IC near 0.05 at code 15, and a longer device loses more to IC than it gains in ro

* MIRROR TO X
XM3 N2 N2 VDD VDD sg13_hv_pmos w=80u l=1u ng=8 ; weak-inversion diode, RD near 7.7 kOhm, node-2 pole near 21 MHz
XM4 X N2 VDD VDD sg13_hv_pmos w=80u l=1u ng=8 ; 1:1 copy, 1 um long for lambda under 2 %/V

.ends
