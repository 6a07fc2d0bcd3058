voltage buffer block bench
.include $ROOT/circuit/voltage_buffer.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VAG ag 0 {vag}
VSUP vdd vddb DC 0
XMB vbp vbp vdd vdd sg13_hv_pmos w=20u l=2u
BREF vbp 0 I=5u*(temper+273.15)/300.15

* X SOURCE AND Z LOAD
VIN src ag DC 0 AC 0
RX src inp 10k
CX inp ag 27p
CL out ag 2p
RL out ag 20k

* LOOP BREAK
VT inn out DC 0 AC 1
IT 0 inn DC 0 AC 0

XDUT vddb 0 vbp inp inn out 0 sylvect_voltage_buffer

.control
save v(inp) v(out) v(inn) i(vt) i(vsup) v(xdut.n1)

* OPERATING POINT
op
let offset_mv = (v(out) - v(inp))*1e3
let idd_ua = i(vsup)*1e6
let n1_v = v(xdut.n1)
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "n1_v = $&n1_v"

* VOLTAGE INJECTION
ac dec 40 1k 3g
let tv = -v(out)/v(inn)

* CURRENT INJECTION
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 1k 3g
let idrive = i(vt)
let ti = idrive/(1 - idrive)
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_gain_db = loop_db[0]
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=f_cross
let pm_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

* CLOSED LOOP
* VT carries no AC here, so INN follows OUT.
alter @it[acmag] = 0
alter @vin[acmag] = 1
ac dec 40 1k 3g
let alpha = mag(v(out)/v(inp))
let alpha_db = db(alpha)
meas ac alpha_low find alpha at=100k
let edge_db = db(alpha_low) - 3
meas ac f_edge when alpha_db=edge_db fall=1
let alpha_100k = alpha_low
let alpha_f3db_mhz = f_edge/1e6
echo "alpha_100k = $&alpha_100k"
echo "alpha_f3db_mhz = $&alpha_f3db_mhz"
.endc
.end
