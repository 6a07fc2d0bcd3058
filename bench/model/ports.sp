Sylvect model bench: ports of the core
.include $ROOT/bench/fixture.spice
.param vx_ac=0 iz_ac=0
Xcore vdd 0 ag iref d3 d2 d1 d0 iin x z z sylvect_core

* X HELD AT AG
* The source takes the short-circuit current of X, and drives X for alpha and the X admittance.
Vxhold x ag dc 0 ac {vx_ac}

* Y DC CURRENT AND Z PROBE
Iydc ag iin dc 0
Izprobe ag z dc 0 ac {iz_ac}

.control
save iin x z ag vxhold#branch iref
set wr_singlescale
shell rm -f y_ac*.txt y_dc*.txt x_ac.txt z_ac.txt

* Y PORT AND CONVEYED CURRENT, EVERY CODE
* The DC sweep puts the same current into and out of Y for the large-signal law.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  alterparam iin_ac = 1
  reset
  save iin x z ag vxhold#branch iref
  dc Iydc -DELTA DELTA DELTA
  let vy = v(iin) - v(ag)
  wrdata y_dc{$k}.txt vy v(iref)
  ac dec 20 100k 10meg
  let zy = v(iin) - v(ag)
  let ix = -i(vxhold)
  wrdata y_ac{$k}.txt real(zy) imag(zy) real(ix) imag(ix)
end

* X ADMITTANCE AND ALPHA AT CODE 8
alterparam code = 8
alterparam iin_ac = 0
alterparam vx_ac = 1
reset
save iin x z ag vxhold#branch iref
ac dec 20 100k 100meg
let yx = -i(vxhold)
wrdata x_ac.txt real(yx) imag(yx) real(v(z)) imag(v(z))

* Z OUTPUT RESISTANCE
alterparam vx_ac = 0
alterparam iz_ac = 1
reset
save iin x z ag vxhold#branch iref
ac lin 1 100k 100k
let zz = v(z)
wrdata z_ac.txt real(zz) imag(zz)
.endc
.end
