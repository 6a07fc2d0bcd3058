Sylvect lock bench: CAL raised with IREF's return, the search, DONE, the locked f0 against the target, and a tone at the target through the locked filter
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z dvdd 0 clk rstn cal en done sylvect_tuned

* Windows of 2 periods of f1 and 2 pairs in the last decision, since a bench has no noise; the waits and
* the READY wait are the product's.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sylvect_fll_bench"]

* The loop's held nodes (coupling capacitors between resets, latches) have no DC path, so every node
* gets 1 TOhm to ground for the operating point to exist. KLU solves the loop and the filter in about half
* the time of the default solver, and reltol 1e-3 (against the project's 1e-4) halves the timepoints: a
* lock is about 150 us of a clocked circuit, some 2.5 hours of CPU even so.
.option rshunt=1e12 klu reltol=1e-3

* IREF off from the operating point and back at CAL's edge, the pins at code 0 and EN high, so the
* filter runs at the loop's code from the first window on. A 20 mVpp tone at the target enters VIN 8 us
* before the end. The logic in Icarus runs in the first analysis of an ngspice process alone, so these
* settings are parameters and not alterparam.
.param iref_first=0 iref_stop=0.5u iref_restart=2u cal_at=2u code=0
.param target=1.5meg tone1={target} vin1=10m tone_delay=142u
Vtarget targetnode 0 dc {target/1meg}

.control
let stop = 150u
let tone_at = stop - 8u
save done z targetnode xdut.c3 xdut.c2 xdut.c1 xdut.c0 xdut.xloop.strobel xdut.xloop.decisionl
tran 0.1n $&stop 0 5n
write lock.raw done z xdut.c3 xdut.c2 xdut.c1 xdut.c0 xdut.xloop.strobel xdut.xloop.decisionl
let target_mhz = -1
meas tran target_mhz find v(targetnode) at=1u
if target_mhz le 0
  echo "Error: no target"
  quit 1
end
let target = target_mhz*1e6

* SEARCH
let code_now = (v(xdut.c3) gt 1.65)*8 + (v(xdut.c2) gt 1.65)*4 + (v(xdut.c1) gt 1.65)*2 + (v(xdut.c0) gt 1.65)
let decisions = 0
let edge = 1
while edge le 6
  let at = -1
  meas tran at when v(xdut.xloop.strobel)=0.6 rise=$&edge
  if at lt 0
    break
  end
  let before = at - 20n
  let after = at + 200n
  let tried = -1
  let decided = -1
  meas tran tried find code_now at=$&before
  meas tran decided find v(xdut.xloop.decisionl) at=$&after
  if tried lt 0 or decided lt 0
    echo "Error: decision $&edge not read"
    quit 1
  end
  let at_us = at*1e6
  let decided = decided gt 0.6
  echo "search_$&edge: at $&at_us us, code $&tried, decision $&decided"
  let decisions = edge
  let edge = edge + 1
end
if decisions lt 4
  echo "Error: the search made only $&decisions decisions"
  quit 1
end

* DONE AND THE LOCKED CODE
let done_at = -1
meas tran done_at when v(done)=0.6 rise=1
if done_at lt 0
  echo "Error: DONE did not rise"
  quit 1
end
if done_at gt tone_at - 1u
  echo "Error: DONE rose too late for the tone check"
  quit 1
end
let check_at = done_at + 0.5u
let locked = -1
meas tran locked find code_now at=$&check_at
if locked lt 0
  echo "Error: no locked code"
  quit 1
end
let lock_us = (done_at - 2u)*1e6
echo "decisions = $&decisions"
echo "lock_us = $&lock_us"
echo "locked_code = $&locked"

* TONE AT THE TARGET THROUGH THE LOCKED FILTER, LAST TWO PERIODS
let t2 = stop
let t1 = stop - 2/target
let level = 1e30
meas tran level avg v(z) from=$&t1 to=$&t2
if level eq 1e30
  echo "Error: no Z level under the tone"
  quit 1
end
let zc = (v(z) - level)*cos(2*pi*target*time)
let zs = (v(z) - level)*sin(2*pi*target*time)
let c = 1e30
let s = 1e30
meas tran c integ zc from=$&t1 to=$&t2
meas tran s integ zs from=$&t1 to=$&t2
if c eq 1e30 or s eq 1e30
  echo "Error: no tone response"
  quit 1
end
let tone = (c - j(s))*target
let tone_mv = mag(tone)*1e3
let tone_deg = ph(tone)*180/pi
echo "tone_target_mv = $&tone_mv"
echo "tone_target_deg = $&tone_deg"
set locked = $&locked
set target = $&target
destroy all

* F0 AT THE LOCKED CODE, PINS DRIVING, LOOP IDLE
alterparam iref_first = 1
alterparam code = $locked
alterparam enable = 0
alterparam vin1 = 0
alterparam vin_ac = 1
reset
save z
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
let f0 = 0
meas ac f0 when slope=0
if f0 le 0
  echo "Error: no BP peak at the locked code"
  quit 1
end
let gain = 0
meas ac gain find vm(z) at=$target
if gain le 0
  echo "Error: no BP gain at the target"
  quit 1
end
let expected_mv = gain*10
let low = f0*0.98
let high = f0*1.02
ac lin 81 $&low $&high
let slope = deriv(vdb(z))
let f0 = 0
meas ac f0 when slope=0
if f0 le 0
  echo "Error: no BP peak on the fine grid at the locked code"
  quit 1
end
let f0_mhz = f0/1e6
let lock_error_pct = (f0/$target - 1)*100
echo "tone_target_expected_mv = $&expected_mv"
echo "locked_f0_mhz = $&f0_mhz"
echo "lock_error_pct = $&lock_error_pct"
.endc
.end
