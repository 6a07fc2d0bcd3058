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
* Each switch closes fast and opens slowly, so that a pair always makes before it breaks and the source
* node stays near AG through every edge. ON low opens the IIN switches and closes the AG switches.
XDAPI GAPI QAP ON VDD VSS sylvect_nand2 wp=0.4u wn=2.4u
XDAPG GAPG QBAP ONB VDD VSS sylvect_nor2 wp=0.8u wn=1u
XDANI GANI QBAN ONB VDD VSS sylvect_nor2 wp=4u wn=0.3u
XDANG GANG QAN ON VDD VSS sylvect_nand2 wp=2u wn=0.6u
XDBPI GBPI QBP ON VDD VSS sylvect_nand2 wp=0.4u wn=2.4u
XDBPG GBPG QBBP ONB VDD VSS sylvect_nor2 wp=0.8u wn=1u
XDBNI GBNI QBBN ONB VDD VSS sylvect_nor2 wp=4u wn=0.3u
XDBNG GBNG QBN ON VDD VSS sylvect_nand2 wp=2u wn=0.6u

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

.subckt sylvect_nand2 OUT A B VDD VSS wp=1.5u wn=1.2u
XPA OUT A VDD VDD sg13_hv_pmos w={wp} l=0.45u
XPB OUT B VDD VDD sg13_hv_pmos w={wp} l=0.45u
XNA OUT A MID VSS sg13_hv_nmos w={wn} l=0.45u
XNB MID B VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends

.subckt sylvect_nor2 OUT A B VDD VSS wp=3u wn=0.6u
XPA OUT A MID VDD sg13_hv_pmos w={wp} l=0.45u
XPB MID B VDD VDD sg13_hv_pmos w={wp} l=0.45u
XNA OUT A VSS VSS sg13_hv_nmos w={wn} l=0.45u
XNB OUT B VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends

