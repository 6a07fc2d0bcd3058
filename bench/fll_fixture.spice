* LOOP SETTINGS
* CLK is 12 sqrt(2) times the target. It runs clk_pulses cycles and then stops low.
.param target=1.5meg dvdd=1.2 enable=1 rstn_at=0.2u cal_at=2u clk_pulses=1e9 dvdd_off=1 dvdd_on=2
.param clk_period={1/(12*sqrt(2)*target)}

* LOGIC SUPPLY AND PINS
* CLK, RSTN and CAL come from the receiver's 1.2 V logic through 50 Ohm with 1 ns edges.
* DVDD falls over 100 ns at dvdd_off and returns over 100 ns at dvdd_on, past the end of every run but
* the idle bench's.
Vdvdd dvdd 0 dc {dvdd} pwl(0 {dvdd} {dvdd_off} {dvdd} {dvdd_off+0.1u} 0 {dvdd_on} 0 {dvdd_on+0.1u} {dvdd})
Vclk clksrc 0 pulse(0 {dvdd} 5n 1n 1n {clk_period/2-1n} {clk_period} {clk_pulses})
Rclk clksrc clk 50
Vrstn rstnsrc 0 pwl(0 0 {rstn_at} 0 {rstn_at+1n} {dvdd})
Rrstn rstnsrc rstn 50
Vcal calsrc 0 pwl(0 0 {cal_at} 0 {cal_at+1n} {dvdd})
Rcal calsrc cal 50
Ben ensrc 0 v='enable*v(vdd)'
Ren ensrc en 1k
Cdone done 0 10f
