Sylvect startup bench: supply ramp from 0 V in 10 us, then 100 us
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
alterparam supply_start = 0
reset
save z

* FINAL VALUE AT FULL SUPPLY
op
let final = v(z)

* RAMP
tran 10n 110u 0 20n
let error = abs(v(z) - op1.final)
meas tran error_end find error at=110u
meas tran last_out when error=1m cross=last
let settle_us = (last_out - 10u)*1e6
if error_end gt 1m
  let settle_us = 100
end
echo "settle_us = $&settle_us"
let final_v = op1.final
echo "final_v = $&final_v"
.endc
.end
