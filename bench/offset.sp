Sylvect offset bench: Z DC offset from AG at codes 15 and 0
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
alterparam code = 15
reset
op
let z_offset_mv = (v(z)-v(ag))*1e3
let x_offset_mv = (v(xdut.xfilter.x)-v(ag))*1e3
let y_offset_mv = (v(iin)-v(ag))*1e3
echo "z_offset_mv = $&z_offset_mv"
echo "x_offset_code15_mv = $&x_offset_mv"
echo "y_offset_code15_mv = $&y_offset_mv"

alterparam code = 0
reset
op
let z_offset_mv = (v(z)-v(ag))*1e3
echo "z_offset_code0_mv = $&z_offset_mv"
.endc
.end
