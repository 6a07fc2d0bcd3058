.subckt sylvect_voltage_buffer VDD VSS VBP INP INN OUT OFF

* INPUT PAIR AND MIRROR LOAD
XMT tail VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=2 ; 4 uA, 0.8 times the 20u/2u bias diode
XM1 d1 INP tail tail sg13_hv_pmos w=80u l=1u ng=8 ; wide for gm/I near 21 /V and 0.5 mV sigma of Vth
XM2 n1 INN tail tail sg13_hv_pmos w=80u l=1u ng=8 ; same as XM1
XM3 d1 d1 VSS VSS sg13_hv_nmos w=1u l=4u ; strong inversion keeps gm at a fifth of the pair's, and 4 um2 of gate holds the mirror doublet near 25 MHz
XM4 n1 d1 VSS VSS sg13_hv_nmos w=1u l=4u ; same as XM3, still saturated with n1 at 0.78 V in the cold
XCC n1 VSS cap_cmim w=18u l=18u ; 0.49 pF puts the crossover near 9.5 MHz, a fifth of the Z pole

* OUTPUT FOLLOWER
XM5 VSS n1 OUT OUT sg13_hv_pmos w=400u l=0.5u ng=40 ; 0.7 mS at 35 uA, a wider follower loads n1 with more gate capacitance than it gains in gm
XM6 OUT VBP VDD VDD sg13_hv_pmos w=140u l=2u ng=7 ; 35 uA, 7 times the bias diode

* POWER-DOWN SWITCH
* With IREF absent n1 falls and the follower would pull OUT down from AG. Tying n1 to OUT sets the
* follower at Vgs = 0 and releases OUT to its load. Pulling n1 to VDD instead turns XM2 on backwards
* through the floating tail, and the mirror then sinks tens of uA from n1.
XMOFF n1 OFF OUT VSS sg13_hv_nmos w=1u l=0.5u ; off in operation, both ends at 0.65 V or above with the gate at VSS

.ends
