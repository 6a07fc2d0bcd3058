* Two subcircuits that share net names
.subckt other VDD VSS Y X W
C1 Y VSS 100f
C2 X Y 1p
C3 W VSS 5f
.ends other

.SUBCKT Core VDD VSS Y X
+ Z
X0 y n1 vss VSS sg13_hv_nmos w=10u l=1u
XC1 Y X cap_cmim w=10u l=10u
Cw1 Y VSS 4.18309e-14
Cw2 n2 Y 12.5f
cw3 y
+ x
* a comment inside a continued element
+ 0.25p
CW4 X Z 7F
Cw5 Z y 2.5e-3p $ exponent and suffix
Cw6 Y 0 0.0001n
Cw7 Y n1 3fF
.ENDS Core
