Sylvect power-down bench: IREF off for 50 us and back, codes 0 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
alterparam iref_stop = 2u
alterparam iref_restart = 53u
set vdd_worst = 0
set ag_worst = 0
set z_worst = 0
set wake_worst = 0
foreach code 0 15
  alterparam code = $code
  reset
  save z ag vdd#branch vag#branch d3 d2 d1 d0 d3src d2src d1src d0src xdut.xfilter.xcore.hold

* OPERATING LEVEL WITH IREF ON
  op
  let final = v(z)
  set final = $&final

* IREF OFF FROM 2 TO 53 US, BACK BY 54 US
* Off-state figures are averages over the last 5 us of the off time. A 200 ns step ceiling reads every
* figure within 0.5 % of a 50 ns one.
  tran 10n 113u 0 200n
  let z_error = abs(v(z) - $final)
  let pin_current = abs(v(d3src)-v(d3)) + abs(v(d2src)-v(d2)) + abs(v(d1src)-v(d1)) + abs(v(d0src)-v(d0))
  let z_from_ag = v(z) - v(ag)
  meas tran vdd_current avg vdd#branch from=48u to=53u
  meas tran ag_current avg vag#branch from=48u to=53u
  meas tran pin_sum avg pin_current from=48u to=53u
  meas tran z_off avg z_from_ag from=48u to=53u
  meas tran error_end find z_error at=113u
* Z that never leaves 1 mV of its level crosses nowhere, so the measure fails and leaves this value.
  let last_out = 53u
  meas tran last_out when z_error=1m cross=last
* HOLD is the detector's signal that shorts the gate-line isolation, so f0 is at its value once it falls.
  let hold = v(xdut.xfilter.xcore.hold)
  meas tran hold_off avg hold from=48u to=53u
  let vdd_ua = -vdd_current*1e6
  let ag_ua = abs(ag_current)*1e6
  let pins_ua = pin_sum/1k*1e6
  let z_mv = z_off*1e3
  let z_mag = abs(z_mv)
  let wake = (last_out - 53u)*1e6
  if error_end gt 1m
    let wake = 60
  end
  echo "vdd_off_code{$code}_ua = $&vdd_ua"
  echo "ag_off_code{$code}_ua = $&ag_ua"
  echo "pins_off_code{$code}_ua = $&pins_ua"
  echo "z_off_code{$code}_mv = $&z_mv"
  echo "wake_code{$code}_us = $&wake"
  if hold_off gt 1.5
    meas tran hold_end when hold=1.5 fall=last
    let hold_us = (hold_end - 53u)*1e6
    echo "hold_code{$code}_us = $&hold_us"
  else
    echo "HOLD was not asserted with IREF off at code $code"
  end

* WORSE OF THE TWO CODES
  if vdd_ua gt $vdd_worst
    set vdd_worst = $&vdd_ua
  end
  if ag_ua gt $ag_worst
    set ag_worst = $&ag_ua
  end
  if z_mag gt $z_worst
    set z_worst = $&z_mag
  end
  if wake gt $wake_worst
    set wake_worst = $&wake
  end
end
echo "vdd_off_ua = $vdd_worst"
echo "ag_off_ua = $ag_worst"
echo "z_off_mv = $z_worst"
echo "wake_us = $wake_worst"
.endc
.end
