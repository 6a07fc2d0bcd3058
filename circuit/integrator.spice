.subckt sylvect_integrator VDD VSS IREF ON CHOPIN CHOPOUT INTEGRATE RESET DP DN VOP VON

* CONTROL
XMONBN onb ON VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMONBP onb ON VDD VDD sg13_hv_pmos w=1u l=0.5u
XMCIN cib CHOPIN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMCIP cib CHOPIN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMCON cob CHOPOUT VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMCOP cob CHOPOUT VDD VDD sg13_hv_pmos w=1u l=0.5u
XMRSN rsb RESET VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMRSP rsb RESET VDD VDD sg13_hv_pmos w=1u l=0.5u
XMRS2N rs rsb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMRS2P rs rsb VDD VDD sg13_hv_pmos w=1u l=0.5u

* integrate qualified by ON: iqb = NAND(INTEGRATE, ON), iq its inverse
XMIQ1 iqb INTEGRATE iqx VSS sg13_hv_nmos w=1u l=0.5u
XMIQ2 iqx ON VSS VSS sg13_hv_nmos w=1u l=0.5u
XMIQ3 iqb INTEGRATE VDD VDD sg13_hv_pmos w=1u l=0.5u
XMIQ4 iqb ON VDD VDD sg13_hv_pmos w=1u l=0.5u
XMIQ5 iq iqb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMIQ6 iq iqb VDD VDD sg13_hv_pmos w=1u l=0.5u

* route selects: s0b low while integrating with CHOPOUT low, s1b low while integrating with CHOPOUT high
XMS01 s0b iq s0x VSS sg13_hv_nmos w=1u l=0.5u
XMS02 s0x cob VSS VSS sg13_hv_nmos w=1u l=0.5u
XMS03 s0b iq VDD VDD sg13_hv_pmos w=1u l=0.5u
XMS04 s0b cob VDD VDD sg13_hv_pmos w=1u l=0.5u
XMS11 s1b iq s1x VSS sg13_hv_nmos w=1u l=0.5u
XMS12 s1x CHOPOUT VSS VSS sg13_hv_nmos w=1u l=0.5u
XMS13 s1b iq VDD VDD sg13_hv_pmos w=1u l=0.5u
XMS14 s1b CHOPOUT VDD VDD sg13_hv_pmos w=1u l=0.5u
XMS0N s0 s0b VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMS0P s0 s0b VDD VDD sg13_hv_pmos w=1u l=0.5u
XMS1N s1 s1b VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMS1P s1 s1b VDD VDD sg13_hv_pmos w=1u l=0.5u

* BIAS FROM IREF
XMREF1 iref1 IREF VSS VSS sg13_hv_nmos w=4u l=20u ; 1 uA
XMEN1 vpb ON iref1 VSS sg13_hv_nmos w=1u l=0.5u
XMPB vpb vpb VDD VDD sg13_hv_pmos w=4u l=4u
XMPOFF vpb ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMIRQ irefq onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMIRS IREF ON irefq VSS sg13_hv_nmos w=1u l=0.5u

* cascode gate levels
* Each steering edge charges a cascode gate from its level, so every level is a follower on a diode
* stack: a bare diode on 1 uA takes a microsecond to recover and drags the lines through the window.
XMPC1 vc1g vpb VDD VDD sg13_hv_pmos w=4u l=4u
XMC1F vc1g vc1g vc1s VSS sg13_hv_nmos w=2u l=1u
XMC1 vc1s vc1s VSS VSS sg13_hv_nmos w=1u l=8u
XMC1OFF vc1g onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMF1 VDD vc1g vc1 VSS sg13_hv_nmos w=8u l=1u
XMFS1 vc1 irefq VSS VSS sg13_hv_nmos w=8u l=20u ; 2 uA
XCC1 vc1 VSS cap_cmim w=18u l=18u
XMPC2 vc2g vpb VDD VDD sg13_hv_pmos w=4u l=4u
XMC2F vc2g vc2g vc2a VSS sg13_hv_nmos w=2u l=1u
XMC2A vc2a vc2a vc2x VSS sg13_hv_nmos w=4u l=1u
XMC2B vc2x vc2x VSS VSS sg13_hv_nmos w=1u l=8u
XMC2OFF vc2g onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMF2 VDD vc2g vc2 VSS sg13_hv_nmos w=8u l=1u
XMFS2 vc2 irefq VSS VSS sg13_hv_nmos w=8u l=20u ; 2 uA
XCC2 vc2 VSS cap_cmim w=18u l=18u
XMREF2 iref2 IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN2 vcpg ON iref2 VSS sg13_hv_nmos w=1u l=0.5u
XMCP vcps vcps VDD VDD sg13_hv_pmos w=1u l=16u
XMCPF vcpg vcpg vcps VDD sg13_hv_pmos w=2u l=1u
XMCPOFF vcpg ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMFP VSS vcpg vcp VDD sg13_hv_pmos w=8u l=1u
XMFSP vcp vpb VDD VDD sg13_hv_pmos w=8u l=4u ; 2 uA
XCCP VDD vcp cap_cmim w=18u l=18u

* common-mode reference
XMREF3 iref3 IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN3 vcm ON iref3 VSS sg13_hv_nmos w=1u l=0.5u
XMCM vcm vcm VDD VDD sg13_hv_pmos w=1u l=12u
XMCMOFF vcm ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* INPUT CHOPPER
* Cascodes steer each detector line to line A or B. Their gates switch between VSS and vc1, so the
* detector's drains stay put through every edge.
XDRA1 ga_dp CHOPIN vc1 VSS sylvect_integrator_gate_n
XDRA2 gb_dp cib vc1 VSS sylvect_integrator_gate_n
XDRA3 gb_dn CHOPIN vc1 VSS sylvect_integrator_gate_n
XDRA4 ga_dn cib vc1 VSS sylvect_integrator_gate_n
XMA1 la ga_dp DP VSS sg13_hv_nmos w=10u l=0.5u
XMA2 lb gb_dp DP VSS sg13_hv_nmos w=10u l=0.5u
XMA3 lb gb_dn DN VSS sg13_hv_nmos w=10u l=0.5u
XMA4 la ga_dn DN VSS sg13_hv_nmos w=10u l=0.5u
Cwla la VSS 5f
Cwlb lb VSS 5f

* OUTPUT CHOPPER AND HOLD
* Line A reaches VON with CHOPOUT low and VOP with CHOPOUT high, line B the other; both go to VDD
* while the integrator holds. The line follows its capacitor by the cascode's inverse gain, and every
* swap hands the line's charge to the other capacitor, a loss in proportion to the state. L = 4 um keeps
* it under 0.05 % of the state over a window pair.
XDRB1 gav s0b vc2 VSS sylvect_integrator_gate_n
XDRB2 gap s1b vc2 VSS sylvect_integrator_gate_n
XDRB3 gbp s0b vc2 VSS sylvect_integrator_gate_n
XDRB4 gbv s1b vc2 VSS sylvect_integrator_gate_n
XDRB5 gad iq vc2 VSS sylvect_integrator_gate_n
XDRB6 gbd iq vc2 VSS sylvect_integrator_gate_n
XMB1 VON gav la VSS sg13_hv_nmos w=4u l=4u
XMB2 VOP gap la VSS sg13_hv_nmos w=4u l=4u
XMB3 VDD gad la VSS sg13_hv_nmos w=4u l=4u
XMB4 VOP gbp lb VSS sg13_hv_nmos w=4u l=4u
XMB5 VON gbv lb VSS sg13_hv_nmos w=4u l=4u
XMB6 VDD gbd lb VSS sg13_hv_nmos w=4u l=4u

* LOADS
* Each load follows its line through the output chopper, so the two loads' mismatch is chopped and the
* detector's standing current meets its own load on the same capacitor.
XML1 pa vpl VDD VDD sg13_hv_pmos w=8u l=8u
XML2 pb vpl VDD VDD sg13_hv_pmos w=8u l=8u
XDRC1 hav s0 vcp VDD VSS sylvect_integrator_gate_p
XDRC2 hap s1 vcp VDD VSS sylvect_integrator_gate_p
XDRC3 hbp s0 vcp VDD VSS sylvect_integrator_gate_p
XDRC4 hbv s1 vcp VDD VSS sylvect_integrator_gate_p
XDRC5 had iqb vcp VDD VSS sylvect_integrator_gate_p
XDRC6 hbd iqb vcp VDD VSS sylvect_integrator_gate_p
XMC1A VON hav pa VDD sg13_hv_pmos w=4u l=2u
XMC1B VOP hap pa VDD sg13_hv_pmos w=4u l=2u
XMC1C VSS had pa VDD sg13_hv_pmos w=4u l=2u
XMC2P VOP hbp pb VDD sg13_hv_pmos w=4u l=2u
XMC2V VON hbv pb VDD sg13_hv_pmos w=4u l=2u
XMC2D VSS hbd pb VDD sg13_hv_pmos w=4u l=2u
Cwpa pa VSS 5f
Cwpb pb VSS 5f

* COMMON-MODE FEEDBACK
* The reference side of the pair sets the loads, so a rising common mode takes load current away.
XMREF4 tail IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN4 cmt ON tail VSS sg13_hv_nmos w=1u l=0.5u
XMS1 VDD VOP cmt VSS sg13_hv_nmos w=2u l=1u
XMS2 VDD VON cmt VSS sg13_hv_nmos w=2u l=1u
XMR1 vpl vcm cmt VSS sg13_hv_nmos w=2u l=1u
XMR2 vpl vcm cmt VSS sg13_hv_nmos w=2u l=1u
XMPL vpl vpl VDD VDD sg13_hv_pmos w=2u l=8u
XMPLOFF vpl ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* INTEGRATING CAPACITORS AND RESET
XCIP VOP VSS cap_cmim w=18u l=18u
XCIN VON VSS cap_cmim w=18u l=18u
XMRP1 VOP rs vcm VSS sg13_hv_nmos w=1u l=0.5u
XMRP2 VOP rsb vcm VDD sg13_hv_pmos w=1u l=0.5u
XMRN1 VON rs vcm VSS sg13_hv_nmos w=1u l=0.5u
XMRN2 VON rsb vcm VDD sg13_hv_pmos w=1u l=0.5u
Cwop VOP VSS 5f
Cwon VON VSS 5f
.ends sylvect_integrator

* NMOS CASCODE GATE DRIVER
* OUT sits at the bias line HIGH while IN is low, and at VSS while IN is high.
.subckt sylvect_integrator_gate_n OUT IN HIGH VSS
XMP OUT IN HIGH HIGH sg13_hv_pmos w=1u l=0.5u
XMN OUT IN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
Cw OUT VSS 2f
.ends sylvect_integrator_gate_n

* PMOS CASCODE GATE DRIVER
* OUT sits at the bias line LOW while IN is high, and at VDD while IN is low.
.subckt sylvect_integrator_gate_p OUT IN LOW VDD VSS
XMP OUT IN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMN OUT IN LOW VSS sg13_hv_nmos w=1u l=0.5u
Cw OUT LOW 2f
.ends sylvect_integrator_gate_p
