Sylvect coverage bench on sylvect_tuned: BP f0 at code 0 for one mismatch sample, the loop idle in place
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/tuned.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fll_fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z dvdd 0 clk rstn cal en done sylvect_tuned

* The loop idles after reset with EN low, so the code pins set the code through the select.
.model sylvect_fll_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sylvect_fll"]
.param enable=0
.option rshunt=1e12

.control
save z
alterparam code = 0
alterparam vin_ac = 1
reset
save z
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
meas ac f0 when slope=0
let f0_code0_mhz = f0/1e6
echo "f0_code0_mhz = $&f0_code0_mhz"
.endc
.end
