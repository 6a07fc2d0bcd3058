Sylvect loop idle bench: VDD current of the idle loop, and no current into IIN with DVDD absent or with CLK stopped mid-search
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice

* The loop alone, on a supply source of its own so that its current is read apart from the filter's. The
* filter's Y input is stood in for by its reference diode at the IREF pin, a 2.5 kOhm resistor from IIN
* to AG (about ry) and its code pins' load; Z sits at AG through the fixture's load.
Vddloop vddloop 0 dc {vdd}
Xloop vddloop 0 ag iref iinloop z d3 d2 d1 d0 c3 c2 c1 c0 dvdd 0 clk rstn cal en done sylvect_loop
Vamm iinloop iin dc 0
XRY iin ag 0 rppd w=2u l=19u b=0
XMREF iref iref 0 0 sg13_hv_nmos w=40u l=20u ng=8
Cc3 c3 0 10f
Cc2 c2 0 10f
Cc1 c1 0 10f
Cc0 c0 0 10f

* READY is waited for 24 cycles, and a code change 2 periods of f1, so that the search is under way
* within a few microseconds; the CLK-stop case reads only what the loop does once its clock is gone.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sylvect_fll_quick"]

* One run, since the logic in Icarus runs in the first analysis of an ngspice process alone, so these
* settings are parameters and not alterparam. RSTN rises at 0.2 us and the loop idles with EN high and
* CLK running; DVDD is absent from 1.6 to 2.6 us; CAL rises at 2.8 us, and CLK stops at 5.5 us, while
* source A runs at f1 before the first window.
.param rstn_at=0.2u dvdd_off=1.5u dvdd_on=2.6u cal_at=2.8u clk_pulses=140

* The loop's held nodes (coupling capacitors between resets, latches) have no DC path, so every node
* gets 1 TOhm to ground for the operating point to exist.
.option rshunt=1e12

.control
save vddloop#branch vamm#branch c3 c2 c1 c0 xloop.onb
tran 1n 9u 0 5n
let stop_at = 5n + 140/(12*sqrt(2)*1.5e6)
let code = (v(c3) gt 1.65)*8 + (v(c2) gt 1.65)*4 + (v(c1) gt 1.65)*2 + (v(c0) gt 1.65)

* IDLE AFTER RESET
* This stands for idle after DONE too, since the logic then has active low, the stimulus off and its
* code lines parked low. Only the select latch differs, holding the locked code after DONE, and this
* CMOS latch is not simulated at a nonzero code here.
let loop_ua = 1e30
let iin_na = 1e30
meas tran loop_ua avg vddloop#branch from=1u to=1.5u
meas tran iin_na avg vamm#branch from=1u to=1.5u
if loop_ua eq 1e30 or iin_na eq 1e30
  echo "Error: idle currents not read"
  quit 1
end
let idle_vdd_ua = -loop_ua*1e6
let idle_iin_pa = abs(iin_na)*1e12
echo "idle_vdd_ua = $&idle_vdd_ua"
echo "idle_iin_pa = $&idle_iin_pa"

* DVDD ABSENT
let loop_ua = 1e30
let iin_na = 1e30
meas tran loop_ua avg vddloop#branch from=2.1u to=2.6u
meas tran iin_na avg vamm#branch from=2.1u to=2.6u
if loop_ua eq 1e30 or iin_na eq 1e30
  echo "Error: currents without DVDD not read"
  quit 1
end
let nodvdd_vdd_ua = -loop_ua*1e6
let nodvdd_iin_pa = abs(iin_na)*1e12
echo "nodvdd_vdd_ua = $&nodvdd_vdd_ua"
echo "nodvdd_iin_pa = $&nodvdd_iin_pa"

* CLK STOPPED MID-SEARCH
* The stimulus must be running when the clock stops, and the loop must then let go of IIN and keep
* its code.
let active_iin = 1e30
let loop_ua = 1e30
let iin_na = 1e30
let code_stop = -1
let code_end = -1
let before = stop_at - 0.5u
meas tran active_iin rms vamm#branch from=$&before to=$&stop_at
meas tran loop_ua avg vddloop#branch from=8.5u to=9u
meas tran iin_na avg vamm#branch from=8.5u to=9u
meas tran code_stop find code at=$&stop_at
meas tran code_end find code at=9u
if active_iin eq 1e30 or loop_ua eq 1e30 or iin_na eq 1e30 or code_stop lt 0 or code_end lt 0
  echo "Error: the CLK-stop case not read"
  quit 1
end
let running_iin_na = active_iin*1e9
if running_iin_na lt 50
  echo "Error: the stimulus was not running when the clock stopped"
  quit 1
end
let let_go = -1
meas tran let_go when v(xloop.onb)=1.65 rise=last
if let_go lt stop_at
  echo "Error: ON never fell after the clock stopped"
  quit 1
end
let let_go_us = (let_go - stop_at)*1e6
let stopped_vdd_ua = -loop_ua*1e6
let stopped_iin_pa = abs(iin_na)*1e12
let code_moved = abs(code_end - code_stop)
echo "running_iin_rms_na = $&running_iin_na"
echo "let_go_us = $&let_go_us"
echo "stopped_vdd_ua = $&stopped_vdd_ua"
echo "stopped_iin_pa = $&stopped_iin_pa"
echo "stopped_code = $&code_end"
echo "stopped_code_moved = $&code_moved"
.endc
.end
