Sylvect wake-up response bench: a tone at f0 through IREF's return and through the supply ramp, codes 0 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
* A 20 mVpp tone at the operating f0 runs into VIN all through. Z is correlated with it over windows of
* two whole periods, and each window's response is compared with the last one of the run, 30 us after
* the event (60 us after a slow return of IREF). A window is back when its amplitude is within 1 % and
* its phase within 0.5 degrees of that final response. The figure is the end of the last window that is not back, from the start of IREF's
* return, from the end of the supply ramp, or from the end of IREF's slow return. A window still out in the
* last 5 us, or a final response that still moves, reads as 100 us.
save z
let amplitude_limit = 0.01
let phase_limit = 0.5
let step = 0.25u
set iref_worst = 0
set supply_worst = 0
set slow_worst = 0
foreach code 0 15
  alterparam code = $code
  alterparam iref_first = 1
  alterparam supply_start = 1
  alterparam vin1 = 0
  alterparam vin_ac = 1
  reset
  save z

* OPERATING F0
  ac dec 100 295.12k 10meg
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 = 0
    echo "Error: no BP peak at code $code"
    quit 1
  end
  let low = f0*0.98
  let high = f0*1.02
  ac lin 81 $&low $&high
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 = 0
    echo "Error: no BP peak at code $code on the fine grid"
    quit 1
  end
  set tone = $&f0
  let f0_mhz = f0/1e6
  echo "f0_code{$code}_mhz = $&f0_mhz"
  destroy all

  alterparam vin_ac = 0
  alterparam vin1 = 10m
  alterparam tone1 = $tone
* The slow return runs at code 15 alone, the slower code after every event in every run so far.
  if $code eq 15
    set cases = ( 1 2 3 )
  else
    set cases = ( 1 2 )
  end
  foreach case $cases

* IREF OFF FROM THE OPERATING POINT, BACK FROM 2 US OVER 1 US; OR THE 10 US SUPPLY RAMP
* At a 20 ns step ceiling the settled windows scatter by up to 0.25 degrees at code 15 (tt, extracted),
* half the limit. At 10 ns they stay within 0.05 degrees.
    if $case eq 1
      set event = iref
      alterparam iref_first = 0
      alterparam iref_stop = 0.5u
      alterparam iref_restart = 2u
      alterparam iref_rise = 1u
      alterparam supply_start = 1
      let start = 2u
    end
    if $case eq 2
      set event = supply
      alterparam iref_first = 1
      alterparam iref_stop = 1
      alterparam iref_restart = 2
      alterparam iref_rise = 1u
      alterparam supply_start = 0
      let start = 10u
    end

* IREF BACK SLOWLY, OVER 50 US, READ FROM THE END OF ITS RAMP
* HOLD ends before IREF is back, so the gate lines settle on their isolation channels, and the run goes on
* for 60 us.
    if $case eq 3
      set event = slow_iref
      alterparam iref_first = 0
      alterparam iref_stop = 0.5u
      alterparam iref_restart = 2u
      alterparam iref_rise = 50u
      alterparam supply_start = 1
      let start = 52u
    end
    let stop = start + 30u
    if $case eq 3
      let stop = start + 60u
    end
    reset
    save z
    tran 10n $&stop 0 10n

* FINAL DC LEVEL
* Z's final DC level is taken off before the correlation. Left in, it is 300 times the tone, and the
* integral's error on it over the simulator's uneven steps reads as a change of the response.
    let window = 2/$tone
    let t1 = stop - window
    let level = 1e30
    meas tran level avg v(z) from=$&t1 to=$&stop
    if level eq 1e30
      echo "Error: no final level at code $code, $event"
      quit 1
    end
    let zc = (v(z) - level)*cos(2*pi*$tone*time)
    let zs = (v(z) - level)*sin(2*pi*$tone*time)

* WINDOWS FROM THE END BACK TO THE EVENT
* The last window is the final response. The one 5 us before it must agree with it to a fifth of the
* limits, or the response still moves.
    let back = 0
    let count = 0
    let t2 = stop
    while t2 ge start + window
      let t1 = t2 - window
      let c = 1e30
      let s = 1e30
      meas tran c integ zc from=$&t1 to=$&t2
      meas tran s integ zs from=$&t1 to=$&t2
      if c eq 1e30 or s eq 1e30
        echo "Error: no response in the window to $&t2 at code $code, $event"
        quit 1
      end
      if count eq 0
        let final = c - j(s)
        let final_mv = mag(final)*$tone*1e3
        echo "final_code{$code}_{$event}_mv = $&final_mv"
      end
      let response = (c - j(s))/final
      let amplitude_error = abs(mag(response) - 1)
      let phase_error = abs(ph(response))*180/pi
      if count eq 20
        let drift_pct = amplitude_error*100
        echo "drift_code{$code}_{$event}_pct = $&drift_pct"
        echo "drift_code{$code}_{$event}_deg = $&phase_error"
        if amplitude_error gt amplitude_limit/5 or phase_error gt phase_limit/5
          let back = stop - start
        end
      end
      if back eq 0
        if amplitude_error gt amplitude_limit or phase_error gt phase_limit
          let back = t2 - start
        end
      end
      let count = count + 1
      let t2 = stop - count*step
    end
    if count le 20
      echo "Error: fewer than 21 windows at code $code, $event"
      quit 1
    end

* NOT BACK WITHIN THE LAST 5 US READ
    let back_us = back*1e6
    if back gt stop - start - 5u
      let back_us = 100
    end
    echo "back_code{$code}_{$event}_us = $&back_us"
    if $case eq 1
      if back_us gt $iref_worst
        set iref_worst = $&back_us
      end
    end
    if $case eq 2
      if back_us gt $supply_worst
        set supply_worst = $&back_us
      end
    end
    if $case eq 3
      if back_us gt $slow_worst
        set slow_worst = $&back_us
      end
    end
    destroy all
  end
end
echo "iref_back_us = $iref_worst"
echo "supply_back_us = $supply_worst"
echo "slow_iref_back_us = $slow_worst"
.endc
.end
