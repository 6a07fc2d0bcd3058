Sylvect noise bench: BP output noise at codes 0, 8 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
* ngspice refuses .noise under KLU, so Sparse 1.3 is set here whatever the options say.
option sparse

foreach code 0 8 15

* F0 AND BP GAIN
  alterparam code = $code
  alterparam vin_ac = 1
  reset
  save z
  ac dec 100 300k 10meg
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 le 0
    echo "Error: no BP peak at code $code"
    quit 1
  end
  let gain = 0
  meas ac gain find vm(z) at=$&f0
  if gain le 0
    echo "Error: no BP gain at code $code"
    quit 1
  end
  set f0 = $&f0
  set gain = $&gain
  let low = $f0/10
  let high = $f0*10
  set low = $&low
  set high = $&high

* OUTPUT NOISE FROM F0/10 TO 10 F0
* The sweep starts exactly one decade below f0, so point 100 of dec 100 is f0 itself. A save list
* leaves the noise analysis without data, so it is deleted first.
  delete all
  noise v(z) vvin1 dec 100 $low $high
  setplot previous
  let points = length(onoise_spectrum)
  let at_f0 = frequency[100]/$f0 - 1
  if points ne 201 or abs(at_f0) gt 1e-6
    echo "Error: noise grid does not hold f0 at code $code"
    quit 1
  end
  let density_nv = onoise_spectrum[100]*1e9
  set density_nv = $&density_nv
  setplot next
  let total_uv = onoise_total*1e6

  echo "noise_f0_code{$code}_nv = $density_nv"
  echo "noise_total_code{$code}_uv = $&total_uv"
  echo "bp_gain_code{$code} = $gain"
end
.endc
.end
