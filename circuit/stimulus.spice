.subckt sylvect_stimulus VDD VSS AG IIN IREF C3 C2 C1 C0 ON CLKH APOS ANEG BPOS BNEG

* ENABLE
XONBN ONB ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XONBP ONB ON VDD VDD sg13_hv_pmos w=1u l=0.45u

* RETIMING
* The flip-flops take the falling edge of CLKH, half a clock after the logic's rising edge, so that the
* shifted lines have half a period of setup and of hold whatever the shifters' delays.
XCKN CLKHB CLKH VSS VSS sg13_hv_nmos w=1u l=0.45u
XCKP CLKHB CLKH VDD VDD sg13_hv_pmos w=2.5u l=0.45u
XRAP VDD VSS CLKHB APOS QAP QBAP sylvect_retime
XRAN VDD VSS CLKHB ANEG QAN QBAN sylvect_retime
XRBP VDD VSS CLKHB BPOS QBP QBBP sylvect_retime
XRBN VDD VSS CLKHB BNEG QBN QBBN sylvect_retime

* CODE-SCALED REFERENCE
* Each unit copies Iu/4 from IREF, so the 11 + code units that conduct carry four times the source current
* into a PMOS diode of four source units. The 0.85 um fingers make up for the narrow-width loss against
* the 5 um fingers of the IREF diode. Every group has a series switch, so all see the same drain voltage.
XREF11 NR11 IREF VSS VSS sg13_hv_nmos w=9.35u l=20u ng=11
XREF1 NR1 IREF VSS VSS sg13_hv_nmos w=0.85u l=20u
XREF2 NR2 IREF VSS VSS sg13_hv_nmos w=1.7u l=20u ng=2
XREF4 NR4 IREF VSS VSS sg13_hv_nmos w=3.4u l=20u ng=4
XREF8 NR8 IREF VSS VSS sg13_hv_nmos w=6.8u l=20u ng=8
XSEL11 NREF VDD NR11 VSS sg13_hv_nmos w=2u l=0.45u
XSEL1 NREF C0 NR1 VSS sg13_hv_nmos w=2u l=0.45u
XSEL2 NREF C1 NR2 VSS sg13_hv_nmos w=2u l=0.45u
XSEL4 NREF C2 NR4 VSS sg13_hv_nmos w=2u l=0.45u
XSEL8 NREF C3 NR8 VSS sg13_hv_nmos w=2u l=0.45u
XSELON PGATE ON NREF VSS sg13_hv_nmos w=2u l=0.45u

* PMOS DIODE AND SOURCES
XPD0 PGATE PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPD1 PGATE PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPD2 PGATE PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPD3 PGATE PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPOFF PGATE ON VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XPA SPA PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPB SPB PGATE VDD VDD sg13_hv_pmos w=2u l=20u
XPC NGATE PGATE VDD VDD sg13_hv_pmos w=2u l=20u

* NMOS DIODE AND SINKS
XND NGATE NGATE VSS VSS sg13_hv_nmos w=2.5u l=10u
XNOFF NGATE ONB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNA SNA NGATE VSS VSS sg13_hv_nmos w=2.5u l=10u
XNB SNB NGATE VSS VSS sg13_hv_nmos w=2.5u l=10u

* SWITCH DRIVERS
* The two gates of a pair are cross-coupled, so that a switch opens only once its partner's gate has
* closed the partner, and the make-before-break overlap (about 0.1 ns at tt) is the same at both ends
* of a pulse. ON low opens the IIN switches and closes the AG switches.
XDAPI GAPI QAP GAPG ON VDD VSS sylvect_drive_p
XDAPG GAPG QBAP GAPI VDD VDD VSS sylvect_drive_p
XDANI GANI QBAN GANG ONB VDD VSS sylvect_drive_n
XDANG GANG QAN GANI VSS VDD VSS sylvect_drive_n
XDBPI GBPI QBP GBPG ON VDD VSS sylvect_drive_p
XDBPG GBPG QBBP GBPI VDD VDD VSS sylvect_drive_p
XDBNI GBNI QBBN GBNG ONB VDD VSS sylvect_drive_n
XDBNG GBNG QBN GBNI VSS VDD VSS sylvect_drive_n

* STEERING
XSAPI IIN GAPI SPA VDD sg13_hv_pmos w=0.5u l=0.45u
XSAPG AG GAPG SPA VDD sg13_hv_pmos w=0.5u l=0.45u
XSANI IIN GANI SNA VSS sg13_hv_nmos w=0.5u l=0.45u
XSANG AG GANG SNA VSS sg13_hv_nmos w=0.5u l=0.45u
XSBPI IIN GBPI SPB VDD sg13_hv_pmos w=0.5u l=0.45u
XSBPG AG GBPG SPB VDD sg13_hv_pmos w=0.5u l=0.45u
XSBNI IIN GBNI SNB VSS sg13_hv_nmos w=0.5u l=0.45u
XSBNG AG GBNG SNB VSS sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
Cwire_iin IIN VSS 8f
Cwire_pgate PGATE VSS 5f
Cwire_ngate NGATE VSS 5f
Cwire_nref NREF VSS 3f
Cwire_spa SPA VSS 2f
Cwire_spb SPB VSS 2f
Cwire_sna SNA VSS 2f
Cwire_snb SNB VSS 2f
Cwire_clkhb CLKHB VSS 8f
.ends

* Gate of an NMOS switch: OUT = not(IN and PARTNER, or OPEN). The strong pull-up closes the switch fast.
* The weak stack opens it slowly, and only once PARTNER is high (about 3.0 V when OUT starts to fall, at
* tt), so the partner is closed first. An AG switch's gate ties OPEN to VSS, so that both gates of a pair
* have the same stacks.
.subckt sylvect_drive_n OUT IN PARTNER OPEN VDD VSS
XPOPEN MIDP OPEN VDD VDD sg13_hv_pmos w=4u l=0.45u
XPIN OUT IN MIDP VDD sg13_hv_pmos w=2u l=0.45u
XPPART OUT PARTNER MIDP VDD sg13_hv_pmos w=2u l=0.45u
XNIN OUT IN MIDN VSS sg13_hv_nmos w=0.3u l=0.45u
XNPART MIDN PARTNER VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XNOPEN OUT OPEN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends

* Gate of a PMOS switch: OUT = not((IN or PARTNER) and OPENB), the mirror of the NMOS gate (PARTNER at
* about 0.05 V when OUT starts to rise). An AG switch's gate ties OPENB to VDD.
.subckt sylvect_drive_p OUT IN PARTNER OPENB VDD VSS
XNOPEN MIDN OPENB VSS VSS sg13_hv_nmos w=2u l=0.45u
XNIN OUT IN MIDN VSS sg13_hv_nmos w=1u l=0.45u
XNPART OUT PARTNER MIDN VSS sg13_hv_nmos w=1u l=0.45u
XPIN MIDP IN VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XPPART OUT PARTNER MIDP VDD sg13_hv_pmos w=0.6u l=0.45u
XPOPEN OUT OPENB VDD VDD sg13_hv_pmos w=0.3u l=0.45u
.ends
