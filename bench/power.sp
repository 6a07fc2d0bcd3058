Sylvect power bench: supply, AG and reference power at codes 15 and 0
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
* CODE 15, THE ROW
alterparam code = 15
reset
save vdd agsrc vdd#branch vag#branch
tran 10n 20u 0 50n
let supply_power = -v(vdd)*i(vdd)
let ag_power = -v(agsrc)*i(vag)
meas tran supply_w avg supply_power from=10u to=20u
meas tran ag_w avg ag_power from=10u to=20u
let power_uw = (supply_w + (ag_w gt 0)*ag_w)*1e6
let supply_uw = supply_w*1e6
let ag_uw = ag_w*1e6
echo "power_uw = $&power_uw"
echo "supply_uw = $&supply_uw"
echo "ag_uw = $&ag_uw"

* CODE 0, FOR THE DATASHEET
alterparam code = 0
reset
save vdd agsrc vdd#branch vag#branch
tran 10n 20u 0 50n
let supply_power = -v(vdd)*i(vdd)
let ag_power = -v(agsrc)*i(vag)
meas tran supply0_w avg supply_power from=10u to=20u
meas tran ag0_w avg ag_power from=10u to=20u
let power_code0_uw = (supply0_w + (ag0_w gt 0)*ag0_w)*1e6
echo "power_code0_uw = $&power_code0_uw"
.endc
.end
