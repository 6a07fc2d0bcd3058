dac block bench: bias and control-current DAC with the arrays held at their filter voltages
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/dac.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
biref vdd iref i=10u*(temper+273.15)/300.15
xbias vdd 0 iref vbp idacb sylvect_bias
vidac idac idacb 0
babs_temp abs_temp 0 v=temper+273.15

* VBP DIODE COPY
* A twin of the bias diode at the same drain voltage reads the diode's current.
xvbpcopy vbpd vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
vvbp vbpd vbpr 0
bvbp vbpr 0 v=v(vbp)

* CODE PINS
* The time functions step code 7 to code 8 at 2 us for the settling run only.
vd3 d3s 0 dc 0 pwl(0 0 2u 0 2.002u {vdd})
vd2 d2s 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vd1 d1s 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vd0 d0s 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

* ARRAY OUTPUTS AT FILTER VOLTAGES
vn1 n1 0 {vag+1.0}
vy y 0 dc {vag} ac 0
vn2 n2 0 {vdd-0.8}
vx x 0 dc {vag} ac 0
* gate-line shorts open, as in operation
xdac vdd 0 idac d3 d2 d1 d0 n1 y n2 x 0 vdd sylvect_dac

.control
save vsup#branch vidac#branch vvbp#branch vn1#branch vy#branch vn2#branch vx#branch vdd y n1 vbp iref idac xdac.ngate abs_temp
op
let vddv = v(vdd)
let vagv = v(y)
let ivbp = i(vvbp)
let ivbp_ua = 1e6*ivbp
let ivbp_err_pct = 100*(ivbp/(5e-6*v(abs_temp)/300.15) - 1)
set vddval = "$&vddv"
set vagval = "$&vagv"
echo "vbp_v = $&v(vbp)"
echo "ivbp_ua = $&ivbp_ua"
echo "ivbp_err_pct = $&ivbp_err_pct"
echo "iref_v = $&v(iref)"
echo "pgate_v = $&v(idac)"
echo "ngate_v = $&v(xdac.ngate)"
set errmax = 0

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $code
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  let v0 = b0*$vddval
  let v1 = b1*$vddval
  let v2 = b2*$vddval
  let v3 = b3*$vddval
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  op
  let k = $code
  let iu = i(vidac)/16
  let iy = -i(vy)
  let ix = -i(vx)
  let in1 = i(vn1)
  let in2 = i(vn2)
  let unit = ix/11
  let ey = abs(iy/(11 + k)/unit - 1)
  let e1 = abs(in1/(11 + k)/unit - 1)
  let e2 = 0
  if k > 0
    let e2 = abs(in2/k/unit - 1)
  end
  let err = 100*max(max(ey, e1), e2)
  if err > $errmax
    set errmax = "$&err"
  end
  if (k < 1.5) | (k = 8) | (k > 14.5)
    let iy_ua = 1e6*iy
    let ix_ua = 1e6*ix
    let in1_ua = 1e6*in1
    let in2_ua = 1e6*in2
    let ry = iy/iu
    let rx = ix/iu
    let r1 = in1/iu
    let r2 = in2/iu
    let inet_na = 1e9*(iy - ix - in2)
    let idd_ua = 1e6*(-i(vsup) - i(vvbp))
    echo "iy_ua_c$code = $&iy_ua"
    echo "in1_ua_c$code = $&in1_ua"
    echo "in2_ua_c$code = $&in2_ua"
    echo "ix_ua_c$code = $&ix_ua"
    echo "iy_iu_c$code = $&ry"
    echo "in1_iu_c$code = $&r1"
    echo "in2_iu_c$code = $&r2"
    echo "ix_iu_c$code = $&rx"
    echo "count_err_pct_c$code = $&err"
    echo "x_net_na_c$code = $&inet_na"
    echo "idd_ua_c$code = $&idd_ua"
  end
end
let iu_ua = 1e6*iu
let iu_err_pct = 100*(iu/(0.73e-6*v(abs_temp)/300.15) - 1)
echo "iu_ua = $&iu_ua"
echo "iu_err_pct = $&iu_err_pct"
echo "count_err_max_pct = $errmax"
set in1nom = "$&in1"

* OUTPUT CONDUCTANCE AT CODE 15
let lo = $vagval - 0.2
let hi = $vagval + 0.2
dc vy $&lo $&hi 0.2
let iy = -i(vy)
let lam_y = 100*(iy[2] - iy[0])/(0.4*iy[1])
echo "lam_y_pct_v = $&lam_y"
let lo = $vagval - 0.2
let hi = $vagval + 0.2
dc vx $&lo $&hi 0.2
let ix = -i(vx)
let lam_x = 100*(ix[2] - ix[0])/(0.4*ix[1])
echo "lam_x_pct_v = $&lam_x"
let lo = $vddval - 1.0
let hi = $vddval - 0.6
dc vn2 $&lo $&hi 0.2
let in2 = i(vn2)
let lam_n2 = 100*(in2[0] - in2[2])/(0.4*in2[1])
echo "lam_n2_pct_v = $&lam_n2"
let lo = $vagval + 0.8
let hi = $vagval + 1.2
dc vn1 $&lo $&hi 0.2
let in1 = i(vn1)
let lam_n1 = 100*(in1[0] - in1[2])/(0.4*in1[1])
echo "lam_n1_pct_v = $&lam_n1"

* NODE 1 COMPLIANCE AT CODE 15
let lo = $vagval + 0.6
let hi = $vddval
dc vn1 $&lo $&hi 0.002
let in1n = i(vn1)/$in1nom
meas dc n1_top find v(n1) when in1n=0.99 fall=last
let n1_headroom = $vddval - n1_top
echo "n1_headroom_v = $&n1_headroom"

* PORT CAPACITANCE AT 1 MHZ
alter @vy[acmag] = 1
ac lin 1 1e6 1e6
let cy_pf = 1e12*imag(-i(vy))/(2*pi*1e6)
echo "cy_pf_c15 = $&cy_pf"
alter @vy[acmag] = 0
alter @vx[acmag] = 1
ac lin 1 1e6 1e6
let cx_pf = 1e12*imag(-i(vx))/(2*pi*1e6)
echo "cx_pf = $&cx_pf"
alter @vx[acmag] = 0
alter @vy[acmag] = 1
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
ac lin 1 1e6 1e6
let cy_pf = 1e12*imag(-i(vy))/(2*pi*1e6)
echo "cy_pf_c0 = $&cy_pf"

* SETTLING FROM CODE 7 TO CODE 8
tran 5n 30u
let iy = -i(vy)
let last = length(iy) - 1
let deviation = abs(iy/iy[last] - 1)
meas tran y_settle_at when deviation=0.005 cross=last
let y_settle_us = 1e6*(y_settle_at - 2e-6)
echo "y_settle_us = $&y_settle_us"
meas tran iy_code7 find iy at=1.99u
let step_iu = (iy[last] - iy_code7)/(i(vidac)[last]/16)
echo "y_step_iu_c7_c8 = $&step_iu"
.endc
.end
