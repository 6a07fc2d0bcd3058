Sylvect startup waveform: supply ramp from 0 V in 10 us, then 100 us, code 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
set wr_singlescale
alterparam supply_start = 0
alterparam code = 15
reset
save z vdd ag
* A reset drops the save list, so it is given after it.
save z vdd ag

* FINAL VALUE AT FULL SUPPLY
op
let final = v(z)

* RAMP
* startup.txt holds time, VDD, AG, Z and Z less its final value.
tran 10n 110u 0 20n
let z_error = v(z) - op1.final
wrdata startup.txt v(vdd) v(ag) v(z) z_error
let error = abs(z_error)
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
