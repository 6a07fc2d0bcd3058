Sylvect psrr bench: supply to Z gain and PSRR at 100 kHz and f0, codes 0, 8 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
save z vdd

foreach code 0 8 15

* BP GAIN, VIN TO Z
  alterparam code = $code
  alterparam vin_ac = 1
  reset
  save z vdd
  ac dec 100 100k 10meg
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 le 0
    echo "Error: no BP peak at code $code"
    quit 1
  end
  let bp_low = vm(z)[0]
  let bp_f0 = 0
  meas ac bp_f0 find vm(z) at=$&f0
  if bp_f0 le 0
    echo "Error: no BP gain at f0 at code $code"
    quit 1
  end
  set f0 = $&f0
  set bp_low = $&bp_low
  set bp_f0 = $&bp_f0

* SUPPLY TO Z, INPUTS AT REST
* Vdd carries a pwl ramp, so the operating point must come from its dc value, and the altered
* AC magnitude must reach the supply node. The fixture's code pins follow v(vdd), so the ripple
* reaches them too, as it would from logic on the same supply.
  alterparam vin_ac = 0
  reset
  save z vdd
  op
  let supply_error = abs(v(vdd) - @vdd[dc])
  if supply_error gt 1e-6
    echo "Error: supply operating point is not the dc value of Vdd at code $code"
    quit 1
  end
  alter @vdd[acmag] = 1
  ac dec 100 100k 10meg
  let supply_ac_error = abs(vm(vdd)[0] - 1)
  if supply_ac_error gt 1e-9
    echo "Error: supply AC magnitude is not 1 V at code $code"
    quit 1
  end
  let supply_low = vm(z)[0]
  let supply_f0 = 0
  meas ac supply_f0 find vm(z) at=$f0
  if supply_f0 le 0
    echo "Error: no supply gain at f0 at code $code"
    quit 1
  end

  let supply_low_db = 20*log10(supply_low)
  let supply_f0_db = 20*log10(supply_f0)
  let psrr_low_db = 20*log10($bp_low/supply_low)
  let psrr_f0_db = 20*log10($bp_f0/supply_f0)
  echo "supply_gain_100k_code{$code}_db = $&supply_low_db"
  echo "supply_gain_f0_code{$code}_db = $&supply_f0_db"
  echo "psrr_100k_code{$code}_db = $&psrr_low_db"
  echo "psrr_f0_code{$code}_db = $&psrr_f0_db"
end
.endc
.end
