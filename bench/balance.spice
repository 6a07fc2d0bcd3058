* BALANCE BENCH: ONE DECISION AT A FIXED CODE
* Shared by the decks balance_code0.sp, balance_code8.sp and balance_code15.sp, each of which includes
* the circuits and fixtures, sets code, f0_expected, side and the logic image, and ends with .end.
* The logic in Icarus runs in the first analysis of an ngspice process alone, so a run takes one side
* (--at side=-1,1) and these settings are parameters and not alterparam. f0_expected is the code's f0 on
* the schematic at tt; the deck measures f0 after the decision and judges the decision by the sign of the
* target's true offset from it.
.param target={f0_expected*(1 + side*0.01)} rstn_at=0.2u
Vtarget targetnode 0 dc {target/1meg}

* The strobe came 13.74 us from the start with a 1.21 MHz target, and its time scales with CLK's period.
.csparam run_stop={1.5u + 14u*1.21meg/target}

* The loop's held nodes (coupling capacitors between resets, latches) have no DC path, so every node
* gets 1 TOhm to ground for the operating point to exist. KLU and reltol 1e-3 (against the project's 1e-4)
* take a side from about 50 to about 20 minutes of CPU.
.option rshunt=1e12 klu reltol=1e-3

.control
* ONE DECISION AT THE TARGET
* The integrator's output is read just before the strobe, and DECISION after it.
save targetnode xdut.xloop.strobel xdut.xloop.decisionl xdut.xloop.vop xdut.xloop.von
tran 0.1n $&run_stop 0 5n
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

* F0 AT THE CODE, PINS DRIVING, LOOP IDLE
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
  echo "Error: no BP peak at the code"
  quit 1
end
let low = f0*0.98
let high = f0*1.02
ac lin 81 $&low $&high
let slope = deriv(vdb(z))
let f0 = 0
meas ac f0 when slope=0
if f0 le 0
  echo "Error: no BP peak on the fine grid at the code"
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
echo "f0_mhz = $&f0_mhz"
echo "target_offset_pct = $&offset_pct"
echo "wrong_decisions = $&wrong"
.endc
