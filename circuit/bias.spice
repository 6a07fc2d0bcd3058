.subckt sylvect_bias VDD VSS IREF VBP IDAC

* REFERENCE DIODE
* eight 5 um fingers at 1.25 uA each; L = 20 um keeps lambda near 0.3 %/V for the outputs
XMREF IREF IREF VSS VSS sg13_hv_nmos w=40u l=20u ng=8

* BUFFER BIAS
* half the diode, 5 uA
XMVBP VBP IREF VSS VSS sg13_hv_nmos w=20u l=20u ng=4
* the buffer's L = 2 um sources copy this diode
XMPBP VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* DAC REFERENCE
* 9.216 diode fingers' width for 16 Iu = 11.7 uA, which also absorbs its higher drain voltage. A copy for
* 2 Iu gave a quarter of the shared-reference variance of f0.
XMDAC IDAC IREF VSS VSS sg13_hv_nmos w=46.08u l=20u ng=8
.ends
