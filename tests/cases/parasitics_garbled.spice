* A capacitor whose value cannot be read
.subckt core VSS Y X
Cw1 Y VSS 4.18309e-14
Cw2 X VSS 4.1.8e-14
.ends core
