Sylvect balance bench: one decision of the loop at code 8 with the target 1 % from f0, below it (side = -1) or above it (side = 1)
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z dvdd 0 clk rstn cal en done sylvect_tuned

* Decisions back to back at code 8 from the loop's own phase counter and sequencer, with windows of 2
* periods of f1, since a bench has no noise.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fll_fixed_8"]

* One side a run (--at side=-1,1), since the logic in Icarus runs in the first analysis of an ngspice
* process alone, so these settings are parameters and not alterparam. f0_expected is code 8's f0 on the
* schematic at tt; the deck measures f0 after the decision and judges the decision by the sign of the
* target's true offset from it.
.param side=1 f0_expected=1.60415meg code=8 rstn_at=0.2u
.param target={f0_expected*(1 + side*0.01)}
Vtarget targetnode 0 dc {target/1meg}
Vside sidenode 0 dc {side}

* The loop's held nodes (coupling capacitors between resets, latches) have no DC path, so every node
* gets 1 TOhm to ground for the operating point to exist.
.option rshunt=1e12

.control
* ONE DECISION AT THE TARGET
* The integrator's output is read just before the strobe, and DECISION after it.
save targetnode xdut.xloop.strobel xdut.xloop.decisionl xdut.xloop.vop xdut.xloop.von
tran 0.1n 14u 0 5n
write balance.raw targetnode xdut.xloop.strobel xdut.xloop.decisionl xdut.xloop.vop xdut.xloop.von
let target_mhz = -1
let strobe_at = -1
meas tran target_mhz find v(targetnode) at=1u
meas tran strobe_at when v(xdut.xloop.strobel)=0.6 rise=1
if target_mhz le 0 or strobe_at lt 0
  echo "Error: no target or no strobe"
  quit 1
end
let before = strobe_at - 5n
let after = strobe_at + 300n
let output = 1e30
let decided = -1
let difference = v(xdut.xloop.vop) - v(xdut.xloop.von)
meas tran output find difference at=$&before
meas tran decided find v(xdut.xloop.decisionl) at=$&after
if output eq 1e30 or decided lt 0
  echo "Error: decision not read"
  quit 1
end
let decided = decided gt 0.6
let output_mv = output*1e3
set target = $&target_mhz
set decided = $&decided
echo "decision = $&decided"
echo "output_mv = $&output_mv"
destroy all

* F0 AT CODE 8, PINS DRIVING, LOOP IDLE
alterparam enable = 0
alterparam rstn_at = 1
alterparam vin_ac = 1
reset
save z
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
let f0 = 0
meas ac f0 when slope=0
if f0 le 0
  echo "Error: no BP peak at code 8"
  quit 1
end
let low = f0*0.98
let high = f0*1.02
ac lin 81 $&low $&high
let slope = deriv(vdb(z))
let f0 = 0
meas ac f0 when slope=0
if f0 le 0
  echo "Error: no BP peak on the fine grid at code 8"
  quit 1
end

* f0 below the target must raise the code (decision 1), above it lower the code (decision 0)
let offset_pct = ($target*1e6/f0 - 1)*100
if abs(offset_pct) lt 0.5 or abs(offset_pct) gt 1.5
  echo "Error: the target is not about 1 % from f0; f0_expected is stale"
  quit 1
end
let expected = offset_pct gt 0
let wrong = $decided ne expected
let f0_mhz = f0/1e6
echo "f0_code8_mhz = $&f0_mhz"
echo "target_offset_pct = $&offset_pct"
echo "wrong_decisions = $&wrong"
.endc
.end
