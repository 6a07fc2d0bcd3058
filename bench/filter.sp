Sylvect filter bench: whole filter in a transient at code 8, tones at f0/10, f0 and 10 f0
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
set wr_singlescale
alterparam code = 8

* F0
alterparam vin_ac = 1
reset
save z
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
meas ac f0 when slope=0
echo "$&f0" > filter_f0.txt
let low = f0/10
let high = f0*10

* The step holds 40 points a period of the 10 f0 tone, at which gear damps that tone by about 3 %.
* At 20 points it damps it by about 12 % and lp_select_db reads about 1 dB high.
* Four periods of f0 settle every tone, and the post step reads the last period of f0/10.
let step = 1/(high*40)
let stop = 14/f0
set low = $&low
set f0 = $&f0
set high = $&high
set step = $&step
set stop = $&stop

* BP, 10 MV TONES AT VIN
alterparam vin_ac = 0
alterparam tone1 = $low
alterparam tone2 = $f0
alterparam tone3 = $high
alterparam vin1 = 10m
alterparam vin2 = 10m
alterparam vin3 = 10m
reset
save z
tran $step $stop 0 $step
wrdata bp.txt v(z)

* LP, 1 UA TONES AT IIN
alterparam vin1 = 0
alterparam vin2 = 0
alterparam vin3 = 0
alterparam iin1 = 1u
alterparam iin2 = 1u
alterparam iin3 = 1u
reset
save z
tran $step $stop 0 $step
wrdata lp.txt v(z)
.endc
.end
