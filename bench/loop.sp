Sylvect loop bench: Z buffer loop gain with ZSENSE opened, Tian and Middlebrook double injection
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z zsense sylvect_filter

* BREAK POINT
Vprobe zsense z dc 0 ac 0
Iprobe 0 z dc 0 ac 0

.control
save z zsense vprobe#branch
alterparam code = 8
reset
save z zsense vprobe#branch

* VOLTAGE INJECTION
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 10k 1g
let voltage_ratio = -v(z)/v(zsense)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10k 1g
let current_ratio = 1 + 1/i(vprobe)

* LOOP GAIN
let tv = ac1.voltage_ratio
let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase at=$&crossover
meas ac dc_gain find loop_mag at=10k
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
let dc_gain_db = db(dc_gain)
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
