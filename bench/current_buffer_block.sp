Sylvect current buffer block bench
.include $ROOT/circuit/current_buffer.spice

.param code=0 rin=1e12

* SUPPLY AND ANALOG GROUND
Vdd vdd 0 {vdd}
Vag agsrc 0 {vag}
Rag agsrc ag 50

* DAC STAND-INS
* PTAT unit current Iu = 0.73 uA at 27 C, from bench sources in place of the unit arrays
Bnode1 vdd n1 i=(11+code)*0.73e-6*(temper+273.15)/300.15
Bysink y 0 i=(11+code)*0.73e-6*(temper+273.15)/300.15
Bnode2 vdd n2 i=code*0.73e-6*(temper+273.15)/300.15
Bxsink x 0 i=11*0.73e-6*(temper+273.15)/300.15

Xbuffer vdd 0 ag y x n1 n2 sylvect_current_buffer

* X LOAD
* R2 and C2 are ideal in this bench, so 1 mV at X reads as 0.1 uA. Cgate stands for the voltage buffer input.
Rload x xload 10k
Cload x xload 27p
Vsense xload ag 0
Cgate x ag 50f

* Y DRIVE
* The 1 uA AC probe measures ry and Cy. C1 is kept off Y (rin = 1e12) until the transient.
Iprobe 0 y dc 0 ac 1u
Vin vin 0 dc 0 sin(0 10m 1.2meg)
Rin vin vc {rin}
C1 vc y 18.5p

.control
save v(y) v(ag) v(x) v(n1) v(n2) i(vsense)

* RY FOR EVERY CODE
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  save v(y) v(ag) v(x) v(n1) v(n2) i(vsense)
  ac lin 1 100k 100k
  let ry = real(v(y) - v(ag)) / 1u / 1000
  set ry$k = "$&ry"
  echo "ry_code{$k}_kohm = $&ry"
end
let ratio_0_15 = $ry0 / $ry15
let step_0_1 = $ry0 / $ry1
echo "ratio_0_15 = $&ratio_0_15"
echo "step_0_1 = $&step_0_1"

* FULL SET AT FOUR CODES
foreach k 0 1 8 15
  alterparam code = $k
  reset
  save v(y) v(ag) v(x) v(n1) v(n2) i(vsense)
  op
  let vn1 = v(n1)
  let vn2 = v(n2)
  let yoff = 1000 * (v(y) - v(ag))
  let xoff = 1000 * (v(x) - v(ag))
  let ixoff = 1e6 * i(vsense)
  echo "n1_code{$k}_v = $&vn1"
  echo "n2_code{$k}_v = $&vn2"
  echo "y_offset_code{$k}_mv = $&yoff"
  echo "x_offset_code{$k}_mv = $&xoff"
  echo "x_offset_current_code{$k}_ua = $&ixoff"

  * points 40 and 100 of this grid sit at 100 kHz and 3.16 MHz
  ac dec 40 10k 1g
  let zy = (v(y) - v(ag)) / 1u
  let cyv = imag(1 / zy) / (2 * pi * frequency) * 1e12
  let beta = i(vsense) / 1u
  let betar = real(beta)
  let betan = abs(beta) / abs(beta[40])
  let above = betan gt 0.70710678
  let upper = floor(mean(above) * length(above) + 0.5)
  let lower = upper - 1
  let flow = real(frequency[lower])
  let fhigh = real(frequency[upper])
  let blow = betan[lower]
  let bhigh = betan[upper]
  let fpole_mhz = flow * (fhigh / flow) ^ ((blow - 0.70710678) / (blow - bhigh)) / 1e6
  let beta100k = betar[40]
  let cy3m = cyv[100]
  echo "beta_code{$k} = $&beta100k"
  echo "beta_pole_code{$k}_mhz = $&fpole_mhz"
  echo "cy_code{$k}_pf = $&cy3m"
end

* LINEARITY AT CODE 0
* 10 mV peak at 1.2 MHz through C1 from 50 Ohm, as at f0 in the filter. One period
* of 200 points at the end of ten is projected on the first two harmonics.
alterparam code = 0
alterparam rin = 50
reset
save v(y) v(ag) v(x) v(n1) v(n2) i(vsense)
tran 4.16667n 8.33333u 0 1n
linearize v(y) v(ag) i(vsense)
let npts = length(time)
let first = npts - 201
let last = npts - 2
let t = time[first,last]
let ys = v(y)[first,last] - v(ag)[first,last]
let ix = i(vsense)[first,last]
let w = 2 * pi * 1.2e6
let y1 = 2 * sqrt(mean(ys * sin(w * t))^2 + mean(ys * cos(w * t))^2)
let x1 = 2 * sqrt(mean(ix * sin(w * t))^2 + mean(ix * cos(w * t))^2)
let x2 = 2 * sqrt(mean(ix * sin(2 * w * t))^2 + mean(ix * cos(2 * w * t))^2)
let y_swing_mv = 1000 * y1
let hd2_pct = 100 * x2 / x1
echo "y_swing_code0_mv = $&y_swing_mv"
echo "hd2_code0_pct = $&hd2_pct"
.endc
.end
