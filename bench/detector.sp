Sylvect detector bench: power at f1 against f2 through the detector, integrator and comparator
.include $ROOT/circuit/detector.spice
.include $ROOT/circuit/integrator.spice
.include $ROOT/circuit/comparator.spice

* TIMING
* CLK 25.46 MHz. Every window is two periods of f1 behind a guard of one period, in which the new tone
* already runs and the integrator holds.
.param clk=25.46meg f1={clk/24} f2={clk/12} p1={24/clk}
.param tg1=0.2u tr={tg1+p1/2} tw1={tg1+p1} te1={tw1+2*p1} tw2={te1+p1} te2={tw2+2*p1}
.param ts={te2+0.1u} edge=1n
.param dcz=20m a1=4m a2=4m

* SUPPLY, ANALOG GROUND, PTAT REFERENCE
Vdd vdd 0 {vdd}
Vag agsrc 0 {vag}
Rag agsrc ag 10
Biref vdd iref i='10u*(temper+273.15)/300.15*(1-exp(-max(v(vdd,iref),0)/0.1))'
XMREF iref iref 0 0 sg13_hv_nmos w=40u l=20u ng=8

* Z FROM THE FILTER
* The f1 tone runs through its guard and window, then the f2 tone through its own. Each starts at zero
* phase and stops after whole periods.
Bz zsrc 0 v='vag + dcz + a1*sin(2*pi*f1*(time-tg1))*(time>=tg1)*(time<te1) + a2*sin(2*pi*f2*(time-te1))*(time>=te1)*(time<te2)'
Rz zsrc z 100
Rload z ag 20k
Cload z ag 2p

* LOGIC OUTPUTS
* Bench pulses carry the inverse of each line; sg13_hv inverters on VDD drive the blocks.
Von onsrc 0 0
Vreset resetsrc 0 pwl(0 0 {tr} 0 {tr+edge} {vdd})
Vintegrate integratesrc 0 pwl(0 {vdd} {tw1} {vdd} {tw1+edge} 0 {te1} 0 {te1+edge} {vdd} {tw2} {vdd}
+ {tw2+edge} 0 {te2} 0 {te2+edge} {vdd})
Vchopin chopinsrc 0 pwl(0 {vdd} {tw1+p1} {vdd} {tw1+p1+edge} 0 {tw2+p1} 0 {tw2+p1+edge} {vdd})
Vchopout chopoutsrc 0 pwl(0 {vdd} {tw1+p1} {vdd} {tw1+p1+edge} 0 {te1} 0 {te1+edge} {vdd} {tw2+p1} {vdd}
+ {tw2+p1+edge} 0 {te2} 0 {te2+edge} {vdd})
Vstrobe strobesrc 0 pwl(0 {vdd} {ts} {vdd} {ts+edge} 0)
Xion onsrc on vdd 0 bench_inverter
Xireset resetsrc reset vdd 0 bench_inverter
Xiintegrate integratesrc integrate vdd 0 bench_inverter
Xichopin chopinsrc chopin vdd 0 bench_inverter
Xichopout chopoutsrc chopout vdd 0 bench_inverter
Xistrobe strobesrc strobe vdd 0 bench_inverter

.subckt bench_inverter in out vdd vss
XMN out in vss vss sg13_hv_nmos w=1u l=0.5u
XMP out in vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends bench_inverter

* DETECTOR
Xdetector vdd 0 ag z iref on reset dp dn sylvect_detector
Xintegrator vdd 0 iref on chopin chopout integrate reset dp dn vop von sylvect_integrator
Xcomparator vdd 0 on strobe vop von decision sylvect_comparator
Cdecision decision 0 10f ; the level shifter down

.control
let worst = 0
foreach case 1 2 3 4
  if $case eq 1
    alterparam dcz = 20m
    alterparam a1 = 4m
  end
  if $case eq 2
    alterparam dcz = -20m
    alterparam a1 = 4m
  end
  if $case eq 3
    alterparam dcz = 20m
    alterparam a1 = 4.01995m
  end
  if $case eq 4
    alterparam dcz = 20m
    alterparam a1 = 3.97995m
  end
  reset
  save vop von decision
* At a 2 ns step ceiling the integration error alone reads 0.05 % of power, at 1 ns 0.016 %.
  tran 0.5n 6.5u 0 1n

* STATE BEFORE, BETWEEN AND AFTER THE WINDOWS
* The state is read while the integrator holds: after the reset, in the f2 guard, and before the strobe.
* The times repeat the parameters above.
  let vd = v(vop) - v(von)
  let tg1 = 0.2u
  let p1 = 24/25.46e6
  let tr = tg1 + p1/2
  let tw1 = tg1 + p1
  let te1 = tw1 + 2*p1
  let tw2 = te1 + p1
  let te2 = tw2 + 2*p1
  let ts = te2 + 0.1u
  let a = tr + 0.1u
  let b = tw1 - 0.05u
  let start = 1e30
  meas tran start avg vd from=$&a to=$&b
  let a = te1 + 0.2u
  let b = tw2 - 0.05u
  let first = 1e30
  meas tran first avg vd from=$&a to=$&b
  let a = te2 + 0.03u
  let b = ts - 0.01u
  let last = 1e30
  meas tran last avg vd from=$&a to=$&b
  let level = 1e30
  meas tran level find v(decision) at=6.4u
  if start eq 1e30 or first eq 1e30 or last eq 1e30 or level eq 1e30
    echo "Error: a state was not read in case $case"
    quit 1
  end
  let window = first - start
  let residual = last - start
  if window le 0
    echo "Error: the f1 window left no positive state in case $case"
    quit 1
  end
  let balance = residual/window*100
  let bit = 0
  if level gt 1.65
    let bit = 1
  end
  if $case eq 1
    echo "balance_plus_pct = $&balance"
    let gain = window/8
    echo "gain_v_per_mv2 = $&gain"
    let worst = abs(balance)
  end
  if $case eq 2
    echo "balance_minus_pct = $&balance"
    if abs(balance) gt worst
      let worst = abs(balance)
    end
    echo "balance_pct = $&worst"
  end
  if $case eq 3
    echo "decision_high = $&bit"
  end
  if $case eq 4
    echo "decision_low = $&bit"
  end
  let window_mv = window*1e3
  let residual_uv = residual*1e6
  echo "info case $case: window $&window_mv mV, residual $&residual_uv uV"
  destroy all
end
.endc
.end
