Sylvect code_step bench: Z glitch and settling after a code change, 0 to 15 and back, 7 to 8 and back
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice

* CODE DRIVERS
* The DUT takes its code from these sources on e3..e0, and the fixture's own code pins stay unconnected.
.param code_from=0 code_to=15 step_at=2u hold=60u edge=2n
.func bit(c, w) = floor(c/w) - 2*floor(c/(2*w))
.func pin_level(c, w) = vdd*bit(c, w)
Ve3 e3src 0 pwl(0 {pin_level(code_from, 8)} {step_at} {pin_level(code_from, 8)} {step_at+edge} {pin_level(code_to, 8)}
+ {step_at+hold} {pin_level(code_to, 8)} {step_at+hold+edge} {pin_level(code_from, 8)})
Ve2 e2src 0 pwl(0 {pin_level(code_from, 4)} {step_at} {pin_level(code_from, 4)} {step_at+edge} {pin_level(code_to, 4)}
+ {step_at+hold} {pin_level(code_to, 4)} {step_at+hold+edge} {pin_level(code_from, 4)})
Ve1 e1src 0 pwl(0 {pin_level(code_from, 2)} {step_at} {pin_level(code_from, 2)} {step_at+edge} {pin_level(code_to, 2)}
+ {step_at+hold} {pin_level(code_to, 2)} {step_at+hold+edge} {pin_level(code_from, 2)})
Ve0 e0src 0 pwl(0 {pin_level(code_from, 1)} {step_at} {pin_level(code_from, 1)} {step_at+edge} {pin_level(code_to, 1)}
+ {step_at+hold} {pin_level(code_to, 1)} {step_at+hold+edge} {pin_level(code_from, 1)})
Re3 e3src e3 1k
Re2 e2src e2 1k
Re1 e1src e1 1k
Re0 e0src e0 1k

Xdut vdd 0 ag iref e3 e2 e1 e0 vin iin z sylvect

.control
save z
let first = 2u
let hold = 60u
let stop = first + 2*hold
alterparam step_at = $&first
alterparam hold = $&hold
set stop = $&stop

foreach low 0 7
  if $low eq 0
    set high = 15
  else
    set high = 8
  end

* STEP UP AND BACK
  alterparam code_from = $low
  alterparam code_to = $high
  reset
  save z
  tran 10n $stop 0 20n

* Each step is judged against Z at the end of its own hold, just before the next edge.
  foreach edge 1 2
    if $edge eq 1
      let start = first
      set from = $low
      set to = $high
    else
      let start = first + hold
      set from = $high
      set to = $low
    end
    let finish = start + hold - 10n
    let before = start - 10n
    let last_us = finish - 1u

    let old = 0
    let settled = 0
    let wander = -1
    meas tran old find v(z) at=$&before
    meas tran settled find v(z) at=$&finish
    meas tran wander pp v(z) from=$&last_us to=$&finish
    if settled eq 0 or old eq 0 or wander lt 0
      echo "Error: Z not found at the ends of step $from to $to"
      quit 1
    end

    let deviation = v(z) - settled
    let error = abs(deviation)
    let above = -1
    let below = 1
    meas tran above max deviation from=$&start to=$&finish
    meas tran below min deviation from=$&start to=$&finish
    if above lt below
      echo "Error: no deviation found after step $from to $to"
      quit 1
    end
    let peak_mv = above*1e3
    if abs(below) gt abs(above)
      let peak_mv = below*1e3
    end

* The edge feeds through to Z for a few ns. The gate-line recovery is read again from 1 us after the edge.
    let recovery = start + 1u
    let above = -1
    let below = 1
    meas tran above max deviation from=$&recovery to=$&finish
    meas tran below min deviation from=$&recovery to=$&finish
    if above lt below
      echo "Error: no deviation found 1 us after step $from to $to"
      quit 1
    end
    let slow_peak_mv = above*1e3
    if abs(below) gt abs(above)
      let slow_peak_mv = below*1e3
    end

* Settling counts from the start of the edge. A step that never leaves the 1 mV band settles at once.
    let settle_us = 0
    if abs(peak_mv) gt 1
      let crossing = 0
      meas tran crossing when error=1m cross=last from=$&start to=$&finish
      if crossing le start
        echo "Error: no 1 mV crossing after step $from to $to"
        quit 1
      end
      let settle_us = (crossing - start)*1e6
    end
    let drift_mv = wander*1e3
    let shift_mv = (settled - old)*1e3

    echo "peak_{$from}to{$to}_mv = $&peak_mv"
    echo "slow_peak_{$from}to{$to}_mv = $&slow_peak_mv"
    echo "settle_{$from}to{$to}_us = $&settle_us"
    echo "drift_{$from}to{$to}_mv = $&drift_mv"
    echo "shift_{$from}to{$to}_mv = $&shift_mv"
  end
end
.endc
.end
