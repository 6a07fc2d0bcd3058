.subckt sylvect_clock_gate DVDD DVSS CLK ENABLE GCLK

* LATCH, TRANSPARENT WHILE CLK IS LOW
* ENABLE changes just after a rising edge, so the latch holds it through the high phase and no runt
* pulse reaches GCLK.
XINVCN CLKB CLK DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XINVCP CLKB CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XTIN HELD CLKB ENABLE DVSS sg13_lv_nmos w=0.5u l=0.13u
XTINP HELD CLK ENABLE DVDD sg13_lv_pmos w=0.5u l=0.13u
XINV1N HELDB HELD DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XINV1P HELDB HELD DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XINV2N BACK HELDB DVSS DVSS sg13_lv_nmos w=0.3u l=0.5u
XINV2P BACK HELDB DVDD DVDD sg13_lv_pmos w=0.3u l=0.5u
XTFB HELD CLK BACK DVSS sg13_lv_nmos w=0.5u l=0.13u
XTFBP HELD CLKB BACK DVDD sg13_lv_pmos w=0.5u l=0.13u

* GCLK = CLK AND HELD
XNAN1 GCLKB CLK NAND1 DVSS sg13_lv_nmos w=1u l=0.13u
XNAN2 NAND1 HELDBUF DVSS DVSS sg13_lv_nmos w=1u l=0.13u
XNAP1 GCLKB CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XNAP2 GCLKB HELDBUF DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XINV3N HELDBUF HELDB DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XINV3P HELDBUF HELDB DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XOUTN GCLK GCLKB DVSS DVSS sg13_lv_nmos w=1u l=0.13u
XOUTP GCLK GCLKB DVDD DVDD sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
CW1 HELD DVSS 1f
CW2 GCLKB DVSS 2f
CW3 GCLK DVSS 5f
.ends
