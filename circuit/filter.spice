* FILTER WITH THE BUFFER LOOP OPEN AT ZSENSE
.subckt sylvect_filter VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z ZSENSE
Xcore VDD VSS AGI IREF D3 D2 D1 D0 IIN X Z ZSENSE sylvect_core

* RAG, about 40 Ohm from the AG pin to the core, C2 and R2. f0 depends on the impedance in series
* with M1's source, so the filter carries most of it itself and a stiff AG source adds little.
XRAG AG AGI VSS rppd w=20u l=2.8u b=0

* C1, 19.3 pF, bottom plates on the driven VIN side
* Trimmed on the extracted macro so that the two coverage budgets (margin at the worst corner less
* 3 sigma of 30 mismatch samples) come out about equal.
XC1a IIN VIN cap_cmim w=56.7u l=56.7u
XC1b IIN VIN cap_cmim w=56.7u l=56.7u
XC1c IIN VIN cap_cmim w=56.7u l=56.7u
XC1d IIN VIN cap_cmim w=56.7u l=56.7u

* C2, 27 pF, bottom plates on AGI
XC2a X AGI cap_cmim w=67u l=67u
XC2b X AGI cap_cmim w=67u l=67u
XC2c X AGI cap_cmim w=67u l=67u
XC2d X AGI cap_cmim w=67u l=67u

* R2, 10 kOhm at 2 um wide
XR2 X AGI VSS rppd w=2u l=77.1u b=0
.ends sylvect_filter

* FILTER TOP
.subckt sylvect VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z
Xfilter VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z Z sylvect_filter
.ends sylvect
