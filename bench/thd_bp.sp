Sylvect thd_bp bench: BP THD at f0 with 20 mVpp at VIN, codes 0, 8 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z
set wr_singlescale
shell rm -f thd_f0.txt
foreach code 0 8 15

* F0 OF THE CODE
  alterparam code = $code
  alterparam vin_ac = 1
  alterparam vin1 = 0
  alterparam iin1 = 0
  reset
  save z
  ac dec 100 300k 10meg
  let slope = deriv(vdb(z))
  meas ac f0 when slope=0
  echo "$code $&f0" >> thd_f0.txt
  let step = 1/(256*f0)
  let stop = 12/f0
  set step = $&step
  set stop = $&stop

* TONE AT F0, 12 PERIODS, THE LAST 5 ANALYSED
  alterparam vin_ac = 0
  alterparam tone1 = $&f0
  alterparam vin1 = 10m
  reset
  save z
  tran $step $stop 0 $step
  wrdata wave$code v(z)
end
.endc
.end
