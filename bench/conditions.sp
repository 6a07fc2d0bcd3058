Sylvect operating conditions: BP f0 at codes 0 and 15 against IREF, AG, the Z load and IIN's capacitance
.include $ROOT/circuit/filter.spice
.include $ROOT/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect

* IREF ERROR, A PTAT SHARE BESIDE THE FIXTURE'S OWN SOURCE
.param iref_error=0
Biref_error vdd iref i='iref_error*10u*(temper+273.15)/300.15*(1-exp(-max(v(vdd,iref),0)/0.1))'

* CAPACITANCE THAT THE LP SOURCE HANGS ON IIN, THE Y NODE, NONE BUT IN ITS OWN SWEEP
Ciin iin ag 0

.control
* Each point finds the BP peak on the tune bench's grid, then again on a grid twenty times finer
* within 5 % of it. A failed peak search stops the run, since meas would keep the last f0.
* A reset drops the save list, so it is given again after every reset, and the plots of a point are
* destroyed once its f0 is printed. Without them a run on the extracted core grew past 12 GB.
foreach code 0 15
  alterparam code = $code
  alterparam vin_ac = 1
  alterparam iref_error = 0
  alterparam ag_source = 10
  reset
  save z agsrc

  * NOMINAL, ON THE TUNE GRID
  op
  let ag_volts = v(agsrc)
  set ag_nominal = $&ag_volts
  ac dec 100 100k 30meg
  let slope = deriv(vdb(z))
  let f0 = 0
  meas ac f0 when slope=0
  if f0 = 0
    echo "Error: no BP peak at code $code on the tune grid"
    quit 1
  end
  let f0_mhz = f0/1e6
  echo "f0_code{$code}_tune_grid_mhz = $&f0_mhz"
  destroy all

  * IREF ERROR
  foreach error -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6
    let fraction = $error/100
    alterparam iref_error = $&fraction
    reset
    save z
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, IREF error $error %"
      quit 1
    end
    let magnitude = abs($error)
    set label = 0
    if $error < 0
      set label = m$&magnitude
    end
    if $error > 0
      set label = p$&magnitude
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_iref_{$label}pct_mhz = $&f0_mhz"
    destroy all
  end
  alterparam iref_error = 0
  reset
  save z

  * AG OFFSET
  * The op and AC take Vag's dc value, not its pwl at time zero, so alter reaches the operating point.
  foreach offset -100 -80 -60 -40 -20 0 20 40 60 80 100
    let ag_value = $ag_nominal + $offset/1000
    alter vag dc = $&ag_value
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, AG offset $offset mV"
      quit 1
    end
    let magnitude = abs($offset)
    set label = 0
    if $offset < 0
      set label = m$&magnitude
    end
    if $offset > 0
      set label = p$&magnitude
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_ag_{$label}mv_mhz = $&f0_mhz"
    destroy all
  end
  alter vag dc = $ag_nominal

  * AG SOURCE RESISTANCE
  * At 0 Ohm ngspice warns and sets Rag to 1e-12 Ohm.
  foreach resistance 0 10 20 30 40 50 75 100 125 150 175 200 250 300 350 400 450 500
    alterparam ag_source = $resistance
    reset
    save z
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, AG source $resistance Ohm"
      quit 1
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_agsrc_{$resistance}ohm_mhz = $&f0_mhz"
    destroy all
  end
  alterparam ag_source = 10
  reset
  save z

  * LOAD CAPACITANCE
  foreach capacitance 1000 1250 1500 1750 2000 2250 2500 2750 3000
    let farads = $capacitance*1e-15
    alter cload = $&farads
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, load $capacitance fF"
      quit 1
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_cload_{$capacitance}ff_mhz = $&f0_mhz"
    destroy all
  end
  alter cload = 2e-12

  * LOAD RESISTANCE AT 2 PF
  foreach kilohms 10 15 20 30 40 50 60 70 80 90 100
    let ohms = $kilohms*1000
    alter rload = $&ohms
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, load $kilohms kOhm"
      quit 1
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_rload_{$kilohms}kohm_mhz = $&f0_mhz"
    destroy all
  end
  alter rload = 20k

  * IIN CAPACITANCE TO AG
  * It adds to C1 at Y, so f0 falls with it and the bound is at code 15.
  foreach capacitance 0 100 200 300 400 500 600 800 1000
    let farads = $capacitance*1e-15
    alter ciin = $&farads
    ac dec 100 100k 30meg
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    let low = f0*0.95
    let high = f0*1.05
    ac dec 2000 $&low $&high
    let slope = deriv(vdb(z))
    let f0 = 0
    meas ac f0 when slope=0
    if f0 = 0
      echo "Error: no BP peak at code $code, IIN capacitance $capacitance fF"
      quit 1
    end
    let f0_mhz = f0/1e6
    echo "f0_code{$code}_ciin_{$capacitance}ff_mhz = $&f0_mhz"
    destroy all
  end
  alter ciin = 0
end
.endc
.end
