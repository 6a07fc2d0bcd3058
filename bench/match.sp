Sylvect match bench: BP f0 at code 8 for one mismatch sample
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
alterparam code = 8
alterparam vin_ac = 1
reset
save z
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
meas ac f0 when slope=0
let f0_mhz = f0/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
