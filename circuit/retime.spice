.subckt sylvect_retime VDD VSS CLK D Q QB

* CLOCK PHASES
XCKBN CKB CLK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKBP CKB CLK VDD VDD sg13_hv_pmos w=1.5u l=0.45u
XCKN CK CKB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKP CK CKB VDD VDD sg13_hv_pmos w=1.5u l=0.45u

* MASTER, TRANSPARENT WITH CLK LOW
XM1N D CKB MA VSS sg13_hv_nmos w=0.6u l=0.45u
XM1P D CK MA VDD sg13_hv_pmos w=1.5u l=0.45u
XM2N MB MA VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM2P MB MA VDD VDD sg13_hv_pmos w=1.5u l=0.45u
* MF is a full inverter, not a keeper: it drives the slave's SB side as MB drives SA.
XM3N MF MB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM3P MF MB VDD VDD sg13_hv_pmos w=1.5u l=0.45u
XM4N MF CK MA VSS sg13_hv_nmos w=0.3u l=0.45u
XM4P MF CKB MA VDD sg13_hv_pmos w=0.6u l=0.45u

* SLAVE, TRANSPARENT WITH CLK HIGH
* Both sides are passed from the master at once and held by cross-coupled keepers, so that Q and QB
* switch together (about 30 ps apart at tt), as the stimulus's steering drivers need.
XS1N MB CK SA VSS sg13_hv_nmos w=0.6u l=0.45u
XS1P MB CKB SA VDD sg13_hv_pmos w=1.5u l=0.45u
XS2N MF CK SB VSS sg13_hv_nmos w=0.6u l=0.45u
XS2P MF CKB SB VDD sg13_hv_pmos w=1.5u l=0.45u
XS3N SF SB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XS3P SF SB VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XS4N SF CKB SA VSS sg13_hv_nmos w=0.3u l=0.45u
XS4P SF CK SA VDD sg13_hv_pmos w=0.6u l=0.45u
XS5N SG SA VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XS5P SG SA VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XS6N SG CKB SB VSS sg13_hv_nmos w=0.3u l=0.45u
XS6P SG CK SB VDD sg13_hv_pmos w=0.6u l=0.45u

* OUTPUTS
XQN Q SA VSS VSS sg13_hv_nmos w=1u l=0.45u
XQP Q SA VDD VDD sg13_hv_pmos w=2.5u l=0.45u
XQBN QB SB VSS VSS sg13_hv_nmos w=1u l=0.45u
XQBP QB SB VDD VDD sg13_hv_pmos w=2.5u l=0.45u

* WIRE LOADS
Cwire_ck CK VSS 2f
Cwire_ckb CKB VSS 2f
Cwire_ma MA VSS 1f
Cwire_mb MB VSS 1f
Cwire_mf MF VSS 1f
Cwire_sa SA VSS 1f
Cwire_sb SB VSS 1f
.ends
