Sylvect decision noise bench: the loop's balance point, its slope and the decision sigma from Z's noise at codes 0, 8 and 15
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

.control
* ngspice refuses .noise under KLU, so Sparse 1.3 is set here whatever the options say.
option sparse

* Product windows: 20 periods of f1 for each window of a short decision, and 40 pairs of windows at each
* of the two codes of the last decision. The stimulus fundamental is 2 sqrt(3)/pi of the source current.
set window_periods = 20
set pairs = 40
set unit_current = 0.73e-6
set worst_short = 0
set worst_long = 0
set worst_bias = 0
set least_slope = 1

foreach code 0 8 15

* BP F0
  alterparam code = $code
  alterparam vin_ac = 1
  alterparam iin_ac = 0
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
  let low = f0*0.98
  let high = f0*1.02
  ac lin 81 $&low $&high
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 le 0
    echo "Error: no BP peak on the fine grid at code $code"
    quit 1
  end
  set f0 = $&f0
  destroy all

* LP RESPONSE AROUND BOTH TONES
* r(fT) = |LP(fT/sqrt2)| / (2 |LP(sqrt2 fT)|) is the ratio of the two BP magnitudes, since BP = s C1 LP.
* The grid spans every tone of a target within 10 % of f0.
  alterparam vin_ac = 0
  alterparam iin_ac = 1
  reset
  save z
  let low = $f0*0.6
  let high = $f0*1.6
  ac lin 2001 $&low $&high
  let magnitude = vm(z)

* BALANCE BY BISECTION
  let lower = $f0*0.9
  let upper = $f0*1.1
  let step = 0
  while step lt 30
    let target = (lower + upper)/2
    let tone1 = target/sqrt(2)
    let tone2 = target*sqrt(2)
    let lp1 = -1
    let lp2 = -1
    meas ac lp1 find magnitude at=$&tone1
    meas ac lp2 find magnitude at=$&tone2
    if lp1 le 0 or lp2 le 0
      echo "Error: LP magnitude not read at code $code"
      quit 1
    end
    if lp1 gt 2*lp2
      let upper = target
    else
      let lower = target
    end
    let step = step + 1
  end
  let balance = (lower + upper)/2
  if balance le $f0*0.901 or balance ge $f0*1.099
    echo "Error: no balance within 10 % of f0 at code $code"
    quit 1
  end

* SLOPE OF THE MAGNITUDE RATIO, PER UNIT OF LN F0, OVER +-1 % OF THE BALANCE
  let tone1 = balance*0.99/sqrt(2)
  let tone2 = balance*0.99*sqrt(2)
  let low1 = -1
  let low2 = -1
  meas ac low1 find magnitude at=$&tone1
  meas ac low2 find magnitude at=$&tone2
  let tone1 = balance*1.01/sqrt(2)
  let tone2 = balance*1.01*sqrt(2)
  let high1 = -1
  let high2 = -1
  meas ac high1 find magnitude at=$&tone1
  meas ac high2 find magnitude at=$&tone2
  if low1 le 0 or low2 le 0 or high1 le 0 or high2 le 0
    echo "Error: LP magnitude not read around the balance at code $code"
    quit 1
  end
  let ratio_slope = (ln(high1/(2*high2)) - ln(low1/(2*low2)))/ln(1.01/0.99)

* TONE AMPLITUDES AT Z AT THE BALANCE
  let tone1 = balance/sqrt(2)
  let tone2 = balance*sqrt(2)
  let lp1 = -1
  let lp2 = -1
  meas ac lp1 find magnitude at=$&tone1
  meas ac lp2 find magnitude at=$&tone2
  if lp1 le 0 or lp2 le 0
    echo "Error: LP magnitude not read at the balance at code $code"
    quit 1
  end
  let source = (11 + $code)/16*$unit_current
  let amplitude1 = 2*sqrt(3)/pi*source*lp1
  let amplitude2 = 2*amplitude1*lp2/lp1
  set tone1 = $&tone1
  set tone2 = $&tone2
  set amplitude1 = $&amplitude1
  set amplitude2 = $&amplitude2
  set balance = $&balance
  set ratio_slope = $&ratio_slope
  destroy all

* Z NOISE AT BOTH TONES
* The stimulus sources are not in this netlist; their current noise at Z is about a tenth of the
* filter's own. A save list leaves the noise analysis without data, so it is deleted first, and a
* one-point sweep writes no spectrum, so each tone is the middle of three points.
  delete all
  let low = $tone1*0.9999
  let high = $tone1*1.0001
  noise v(z) iiin1 lin 3 $&low $&high
  setplot previous
  set density1 = 0
  if length(onoise_spectrum) eq 3
    let density = onoise_spectrum[1]^2
    set density1 = $&density
  end
  let low = $tone2*0.9999
  let high = $tone2*1.0001
  noise v(z) iiin1 lin 3 $&low $&high
  setplot previous
  set density2 = 0
  if length(onoise_spectrum) eq 3
    let density = onoise_spectrum[1]^2
    set density2 = $&density
  end
  if $density1 le 0 or $density2 le 0
    echo "Error: no noise density at code $code"
    quit 1
  end

* DECISION SIGMA
* One window of length T reads the amplitude with sigma sqrt(Sn/T), and the power with twice that
* relative sigma. The last decision sums 2 x pairs window pairs.
  let window = $window_periods/$tone1
  let sigma_power = 2*sqrt($density1/window/$amplitude1^2 + $density2/window/$amplitude2^2)
  let sigma_short = sigma_power/(2*$ratio_slope)*100
  let sigma_long = sigma_short/sqrt(2*$pairs)
  let bias = ($balance/$f0 - 1)*100
  let balance_mhz = $balance/1e6
  let f0_mhz = $f0/1e6
  let amplitude1_mv = $amplitude1*1e3
  let amplitude2_mv = $amplitude2*1e3
  let noise1_nv = sqrt($density1)*1e9
  echo "f0_code{$code}_mhz = $&f0_mhz"
  echo "balance_code{$code}_mhz = $&balance_mhz"
  echo "balance_bias_code{$code}_pct = $&bias"
  echo "ratio_slope_code{$code} = $ratio_slope"
  echo "tone_f1_code{$code}_mv = $&amplitude1_mv"
  echo "tone_f2_code{$code}_mv = $&amplitude2_mv"
  echo "noise_f1_code{$code}_nv = $&noise1_nv"
  echo "sigma_short_code{$code}_pct = $&sigma_short"
  echo "sigma_long_code{$code}_pct = $&sigma_long"
  if sigma_short gt $worst_short
    set worst_short = $&sigma_short
  end
  if sigma_long gt $worst_long
    set worst_long = $&sigma_long
  end
  if abs(bias) gt abs($worst_bias)
    set worst_bias = $&bias
  end
  if $ratio_slope lt $least_slope
    set least_slope = $ratio_slope
  end
  destroy all
end

let three_sigma_long = 3*$worst_long
echo "sigma_short_pct = $worst_short"
echo "three_sigma_long_pct = $&three_sigma_long"
echo "balance_bias_pct = $worst_bias"
echo "ratio_slope_least = $least_slope"
.endc
.end
