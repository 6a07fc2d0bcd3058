* FILTER WITH THE BUFFER LOOP OPEN AT ZSENSE
.subckt sylvect_filter VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z ZSENSE
Xcore VDD VSS AG IREF D3 D2 D1 D0 IIN X Z ZSENSE sylvect_core

* C1, 19.3 pF, bottom plates on the driven VIN side
* Trimmed on the extracted core so that the two coverage budgets (margin at the worst corner less
* 3 sigma of 30 mismatch samples) come out equal, at about 1.2 % each.
XC1a IIN VIN cap_cmim w=56.7u l=56.7u
XC1b IIN VIN cap_cmim w=56.7u l=56.7u
XC1c IIN VIN cap_cmim w=56.7u l=56.7u
XC1d IIN VIN cap_cmim w=56.7u l=56.7u

* C2, 27 pF, bottom plates on AG
XC2a X AG cap_cmim w=67u l=67u
XC2b X AG cap_cmim w=67u l=67u
XC2c X AG cap_cmim w=67u l=67u
XC2d X AG cap_cmim w=67u l=67u

* R2, 10 kOhm at 2 um wide
XR2 X AG VSS rppd w=2u l=77.1u b=0
.ends sylvect_filter

* FILTER TOP
.subckt sylvect VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z
Xfilter VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z Z sylvect_filter
.ends sylvect
