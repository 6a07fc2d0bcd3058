Sylvect startup bench: supply ramp from 0 V in 10 us, then 100 us, codes 0 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
alterparam supply_start = 0
set settle_worst = 0
* At code 15 an error of the PMOS gate line shows at X as 15 units' current, so both ends are run.
foreach code 0 15
  alterparam code = $code
  reset
  save z

* FINAL VALUE AT FULL SUPPLY
  op
  let final = v(z)
  set final = $&final

* RAMP
* A 100 ns step ceiling reads the settling time within 0.03 us of a 20 ns one, at less than half the cost.
  tran 10n 110u 0 100n
  let error = abs(v(z) - $final)
  meas tran error_end find error at=110u
* Z that never leaves 1 mV of its level crosses nowhere, so the measure fails and leaves this value.
  let last_out = 10u
  meas tran last_out when error=1m cross=last
  let settle = (last_out - 10u)*1e6
  if error_end gt 1m
    let settle = 100
  end
  echo "settle_code{$code}_us = $&settle"
  echo "final_code{$code}_v = $final"
  if settle gt $settle_worst
    set settle_worst = $&settle
  end
end
echo "settle_us = $settle_worst"
.endc
.end
