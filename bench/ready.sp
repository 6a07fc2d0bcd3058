Sylvect READY bench: the supply level at which READY reads good, with IREF present
.include $ROOT/circuit/ready.spice

* IREF from the bench's PTAT source into the filter's reference diode, both on the swept supply, and
* ACTIVE tied high, as while a calibration is asked for.
Vdd vdd 0 {vdd}
Biref vdd iref i='10u*(temper+273.15)/300.15*(1-exp(-max(v(vdd,iref),0)/0.1))'
XMREF iref iref 0 0 sg13_hv_nmos w=40u l=20u ng=8
Ractive vdd active 1k
Xready vdd 0 iref active ready sylvect_ready
Cload ready 0 5f

.control
save ready vdd
dc vdd 1.5 3.6 0.005
let half = v(ready) - v(vdd)/2
let threshold = -1
meas dc threshold when half=0 cross=last
if threshold lt 0
  echo "Error: READY does not cross half the supply between 1.5 and 3.6 V"
  quit 1
end
let above_half = -1
meas dc above_half find half at=3.0
let high_at_3 = above_half gt 0
echo "supply_threshold_v = $&threshold"
echo "ready_at_3v0 = $&high_at_3"
.endc
.end
