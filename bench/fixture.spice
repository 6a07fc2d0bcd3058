* BENCH SETTINGS
.param code=0 vin_ac=0 iin_ac=0
.param tone1=1meg tone2=1meg tone3=1meg
.param vin1=0 vin2=0 vin3=0 iin1=0 iin2=0 iin3=0 tone_delay=0
.param supply_start=1 ag_source=10
.param iref_first=1 iref_stop=1 iref_restart=2 iref_rise=1u

* SUPPLY, ANALOG GROUND, PTAT REFERENCE
* Supply and AG ramp up in 10 us from supply_start. The reference source needs about 0.3 V of headroom,
* so it follows the ramp as a real one would. It turns off over 1 us at iref_stop and back on over
* iref_rise at iref_restart, both past the end of every run but the power-down benches'. With iref_first
* at 0 it is off from the operating point on, as after a long power-down.
Vdd vdd 0 dc {vdd} pwl(0 {vdd*supply_start} 10u {vdd})
Vag agsrc 0 dc {vag} pwl(0 {vag*supply_start} 10u {vag})
Rag agsrc ag {ag_source}
Viref_on iref_on 0 dc {iref_first} pwl(0 {iref_first} {iref_stop} {iref_first} {iref_stop+1u} 0 {iref_restart} 0
+ {iref_restart+iref_rise} 1)
Biref vdd iref i='v(iref_on)*10u*(temper+273.15)/300.15*(1-exp(-max(v(vdd,iref),0)/0.1))'

* CODE PINS
Bd3 d3src 0 v='(floor(code/8)-2*floor(code/16))*v(vdd)'
Bd2 d2src 0 v='(floor(code/4)-2*floor(code/8))*v(vdd)'
Bd1 d1src 0 v='(floor(code/2)-2*floor(code/4))*v(vdd)'
Bd0 d0src 0 v='(code-2*floor(code/2))*v(vdd)'
Rd3 d3src d3 1k
Rd2 d2src d2 1k
Rd1 d1src d1 1k
Rd0 d0src d0 1k

* BP INPUT, 50 OHM SOURCE
Vvin1 vinsrc vin12 dc {vag} ac {vin_ac} sin({vag} {vin1} {tone1} {tone_delay})
Vvin2 vin12 vin23 dc 0 sin(0 {vin2} {tone2})
Vvin3 vin23 0 dc 0 sin(0 {vin3} {tone3})
Rvin vinsrc vin 50

* LP INPUT, 1 MOHM NORTON SOURCE
Iiin1 agsrc iin dc 0 ac {iin_ac} sin(0 {iin1} {tone1})
Iiin2 agsrc iin dc 0 sin(0 {iin2} {tone2})
Iiin3 agsrc iin dc 0 sin(0 {iin3} {tone3})
Riin iin agsrc 1meg

* NEXT STAGE
Rload z ag 20k
Cload z ag 2p
