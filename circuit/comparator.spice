.subckt sylvect_comparator VDD VSS ON STROBE VOP VON DECISION

* CLOCK QUALIFIED BY ON
XMCK1 ckb STROBE ckx VSS sg13_hv_nmos w=1u l=0.5u
XMCK2 ckx ON VSS VSS sg13_hv_nmos w=1u l=0.5u
XMCK3 ckb STROBE VDD VDD sg13_hv_pmos w=1u l=0.5u
XMCK4 ckb ON VDD VDD sg13_hv_pmos w=1u l=0.5u
XMCK5 ck ckb VSS VSS sg13_hv_nmos w=1u l=0.5u
XMCK6 ck ckb VDD VDD sg13_hv_pmos w=2u l=0.5u

* LATCH
* Both outputs are precharged high while the clock is low. The side of the larger input falls.
XMT tail ck VSS VSS sg13_hv_nmos w=4u l=0.5u
XM1 xp VOP tail VSS sg13_hv_nmos w=8u l=1u
XM2 xn VON tail VSS sg13_hv_nmos w=8u l=1u
XM3 outp outn xp VSS sg13_hv_nmos w=2u l=0.5u
XM4 outn outp xn VSS sg13_hv_nmos w=2u l=0.5u
XM5 outp outn VDD VDD sg13_hv_pmos w=2u l=0.5u
XM6 outn outp VDD VDD sg13_hv_pmos w=2u l=0.5u
XM7 outp ck VDD VDD sg13_hv_pmos w=1u l=0.5u
XM8 outn ck VDD VDD sg13_hv_pmos w=1u l=0.5u
XM9 xp ck VDD VDD sg13_hv_pmos w=1u l=0.5u
XM10 xn ck VDD VDD sg13_hv_pmos w=1u l=0.5u
Cwxp xp VSS 2f
Cwxn xn VSS 2f
Cwop outp VSS 3f
Cwon outn VSS 3f

* HOLDING LATCH
* Equal inverters load both latch outputs, so the set-reset latch's state does not tilt the decision.
XMIP1 set outp VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMIP2 set outp VDD VDD sg13_hv_pmos w=1u l=0.5u
XMIN1 rst outn VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMIN2 rst outn VDD VDD sg13_hv_pmos w=1u l=0.5u
XMQ1 q rst VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMQ2 q qb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMQ3 qx rst VDD VDD sg13_hv_pmos w=1u l=0.5u
XMQ4 q qb qx VDD sg13_hv_pmos w=1u l=0.5u
XMQ5 qb set VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMQ6 qb q VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMQ7 qbx set VDD VDD sg13_hv_pmos w=1u l=0.5u
XMQ8 qb q qbx VDD sg13_hv_pmos w=1u l=0.5u

* OUTPUT
XMO1 DECISION qb VSS VSS sg13_hv_nmos w=1u l=0.5u
XMO2 DECISION qb VDD VDD sg13_hv_pmos w=2u l=0.5u
.ends sylvect_comparator
