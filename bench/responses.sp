Sylvect responses: BP and LP magnitude and phase at codes 0, 8 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
set wr_singlescale

* bpCODE.txt holds frequency, VIN to Z in dB and degrees. lpCODE.txt holds frequency, IIN to Z in
* dB re 1 kOhm and degrees. A reset drops the save list, so it is given after each one.
foreach code 0 8 15
  alterparam code = $code

  * BP, VIN TO Z
  alterparam vin_ac = 1
  alterparam iin_ac = 0
  reset
  save z
  ac dec 200 100k 30meg
  let bp_db = vdb(z)
  let bp_phase = 180/pi*cph(v(z))
  wrdata bp{$code}.txt bp_db bp_phase

  let slope = deriv(bp_db)
  let f0 = 0
  meas ac f0 when slope=0
  if f0 = 0
    echo "Error: no BP peak at code $code"
    quit 1
  end
  meas ac peak_db max bp_db
  let edge_db = peak_db - 3
  let f_low = 0
  let f_high = 0
  meas ac f_low when bp_db=$&edge_db rise=1
  meas ac f_high when bp_db=$&edge_db fall=1
  if f_low = 0
    echo "Error: no lower -3 dB point at code $code"
    quit 1
  end
  if f_high = 0
    echo "Error: no upper -3 dB point at code $code"
    quit 1
  end
  let f0_mhz = f0/1e6
  let q = f0/(f_high - f_low)
  echo "f0_code{$code}_mhz = $&f0_mhz"
  echo "q_code{$code} = $&q"
  echo "peak_gain_code{$code}_db = $&peak_db"

  * LP, IIN TO Z
  alterparam vin_ac = 0
  alterparam iin_ac = 1
  reset
  save z
  ac dec 200 100k 30meg
  let lp_db = vdb(z) - 60
  let lp_phase = 180/pi*cph(v(z))
  wrdata lp{$code}.txt lp_db lp_phase
  destroy all
end
.endc
.end
