.subckt sylvect_detector VDD VSS AG Z IREF ON RESET DP DN

* ENABLE AND COUPLING RELEASE
* The coupling nodes are tied to their bias while RESET is high or ON is low, and float from the release
* on. A step of Z's DC level before the release is removed exactly, and nothing decays in the windows.
XMONBN onb ON VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMONBP onb ON VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNOR1 tiex RESET VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMNOR2 tiex onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMNOR3 norx RESET VDD VDD sg13_hv_pmos w=1u l=0.5u
XMNOR4 tiex onb norx VDD sg13_hv_pmos w=1u l=0.5u
XMTIE1 tie tiex VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMTIE2 tie tiex VDD VDD sg13_hv_pmos w=1u l=0.5u
XMTIB1 tieb tie VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMTIB2 tieb tie VDD VDD sg13_hv_pmos w=1u l=0.5u

* BIAS FROM IREF
XMREF1 iref1 IREF VSS VSS sg13_hv_nmos w=4u l=20u ; 1 uA
XMEN1 vpb ON iref1 VSS sg13_hv_nmos w=1u l=0.5u
XMPB vpb vpb VDD VDD sg13_hv_pmos w=4u l=4u
XMPOFF vpb ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMREF2 iref2 IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN2 vbl ON iref2 VSS sg13_hv_nmos w=1u l=0.5u
XMBL vbl vbl VDD VDD sg13_hv_pmos w=1u l=4u
XMBLOFF vbl ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMREF3 iref3 IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN3 vbu ON iref3 VSS sg13_hv_nmos w=1u l=0.5u
XMBU1 vbux vbux VDD VDD sg13_hv_pmos w=2u l=1u
XMBU2 vbu vbu vbux VDD sg13_hv_pmos w=2u l=1u
XMBUOFF vbu ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XMREF4 iref4 IREF VSS VSS sg13_hv_nmos w=4u l=20u
XMEN4 vk ON iref4 VSS sg13_hv_nmos w=1u l=0.5u
XMPK vk vpb VDD VDD sg13_hv_pmos w=4u l=4u
XMK vk vk vkx VSS sg13_hv_nmos w=4u l=1u
XMK2 vkx vkx VSS VSS sg13_hv_nmos w=1u l=8u
XMKOFF vk onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XCK vk VSS cap_cmim w=10u l=10u

* AC COUPLING
* Z reaches one gate of each pair, AG the other, each through its own capacitor and released by its
* own switch with a half-size dummy, so the four gates start alike. Top plates on Z and AG.
XCL Z gl cap_cmim w=3.6u l=3.6u
XCU Z gu cap_cmim w=3.6u l=3.6u
XCRL AG rl cap_cmim w=3.6u l=3.6u
XCRU AG ru cap_cmim w=3.6u l=3.6u
XMSGL gl tieb vbl VDD sg13_hv_pmos w=0.5u l=0.5u
XMSRL rl tieb vbl VDD sg13_hv_pmos w=0.5u l=0.5u
XMSGU gu tieb vbu VDD sg13_hv_pmos w=0.5u l=0.5u
XMSRU ru tieb vbu VDD sg13_hv_pmos w=0.5u l=0.5u
XMDGL gl tie gl VDD sg13_hv_pmos w=0.25u l=0.5u
XMDRL rl tie rl VDD sg13_hv_pmos w=0.25u l=0.5u
XMDGU gu tie gu VDD sg13_hv_pmos w=0.25u l=0.5u
XMDRU ru tie ru VDD sg13_hv_pmos w=0.25u l=0.5u
Cwz Z VSS 3f
Cwgl gl VSS 2f
Cwrl rl VSS 2f
Cwgu gu VSS 2f
Cwru ru VSS 2f

* SQUARER
* A Gilbert cell with the tone on both ports. Its output difference is the product of the two ports, so
* a drift of either coupling node's DC level reaches it only through the other port's offset, and it
* carries no fundamental.
XMT tail vpb VDD VDD sg13_hv_pmos w=16u l=4u ; 4 uA
XM1 d1 gl tail VDD sg13_hv_pmos w=10u l=0.5u
XM2 d2 rl tail VDD sg13_hv_pmos w=10u l=0.5u
XM3 op gu d1 VDD sg13_hv_pmos w=5u l=0.5u
XM4 om ru d1 VDD sg13_hv_pmos w=5u l=0.5u
XM5 op ru d2 VDD sg13_hv_pmos w=5u l=0.5u
XM6 om gu d2 VDD sg13_hv_pmos w=5u l=0.5u
Cwd1 d1 VSS 3f
Cwd2 d2 VSS 3f

* OUTPUT MIRRORS AND CASCODES
* The cascodes keep the mirror outputs still through the integrator's steering edges.
XMDA op op VSS VSS sg13_hv_nmos w=4u l=2u
XMMA sp op VSS VSS sg13_hv_nmos w=4u l=2u
XMDB om om VSS VSS sg13_hv_nmos w=4u l=2u
XMMB sn om VSS VSS sg13_hv_nmos w=4u l=2u
XMKP DP vk sp VSS sg13_hv_nmos w=10u l=0.5u
XMKN DN vk sn VSS sg13_hv_nmos w=10u l=0.5u
Cwop op VSS 3f
Cwom om VSS 3f
Cwsp sp VSS 3f
Cwsn sn VSS 3f
Cwdp DP VSS 5f
Cwdn DN VSS 5f
.ends sylvect_detector
