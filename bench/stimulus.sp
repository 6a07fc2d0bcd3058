Sylvect stimulus bench: f2 and f1 fundamentals into a resistor, codes 0 and 15, DVDD 1.08 to 1.32 V
.include $ROOT/circuit/level_shift.spice
.include $ROOT/circuit/loop_enable.spice
.include $ROOT/circuit/retime.spice
.include $ROOT/circuit/stimulus.spice

* BENCH SETTINGS
* Times count CLK rising edges from clk_start. The NMOS gate line settles within 45 clocks of ON. The f2
* run starts at edge f2_start with one period of guard, then four measured periods. The f1 run follows
* at once with one period of A and one of B. Each measured window is 48 clocks long, and its ends fall
* in the middle of a zero phase, half a clock after a logic edge, where the retimed outputs change.
.param dvdd=1.2 code=15 en_first=1
.param tclk={1/25.46meg} clk_start=10n clk_edge=1n
.param f2_start=36 f1_start=96 clk_count=150 en_stop=150

* SUPPLIES, ANALOG GROUND, PTAT REFERENCE
* IREF and the code pins come from supplies of their own, so that the VDD source carries only the loop.
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vref_supply ref_supply 0 {vdd}
Vag agsrc 0 {vag}
Rag agsrc ag 10
Biref ref_supply iref i=10u*(temper+273.15)/300.15
XMREF iref iref 0 0 sg13_hv_nmos w=40u l=20u ng=8

* CODE PINS
Bc3 c3src 0 v='(floor(code/8)-2*floor(code/16))*vdd'
Bc2 c2src 0 v='(floor(code/4)-2*floor(code/8))*vdd'
Bc1 c1src 0 v='(floor(code/2)-2*floor(code/4))*vdd'
Bc0 c0src 0 v='(code-2*floor(code/2))*vdd'
Rc3 c3src c3 1k
Rc2 c2src c2 1k
Rc1 c1src c1 1k
Rc0 c0src c0 1k

* EN PIN
Ven ensrc 0 pwl(0 {vdd*en_first} {clk_start+en_stop*tclk} {vdd*en_first} {clk_start+en_stop*tclk+2n} 0)
Ren ensrc en 1k

* CLOCK RECEIVER
Vclk clksrc 0 pulse(0 {dvdd} {clk_start-0.5*clk_edge} {clk_edge} {clk_edge} {tclk/2-clk_edge} {tclk} {clk_count})
XRXN1 clkb clksrc 0 0 sg13_lv_nmos w=1u l=0.13u
XRXP1 clkb clksrc dvdd dvdd sg13_lv_pmos w=2u l=0.13u
XRXN2 clk clkb 0 0 sg13_lv_nmos w=1u l=0.13u
XRXP2 clk clkb dvdd dvdd sg13_lv_pmos w=2u l=0.13u
Cwire_clk clk 0 10f

* LOGIC OUTPUTS
* Stand-ins for the logic until its RTL runs here. Each line leaves its clock edge after a delay of its
* own, and its falling edge after a different one, all removed by the retiming. The sources are inverted
* by the output inverters, so a pulse towards zero is a high line. The two trains of a line are in
* series and never overlap.
.param ap_delay=0.3n ap_skew=0.4n an_delay=1.1n an_skew=-0.3n bp_delay=2n bp_skew=-0.6n
.param bn_delay=0.7n bn_skew=0.5n
Vactive activesrc 0 pwl(0 {dvdd} {clk_start+0.5n} {dvdd} {clk_start+0.6n} 0)
Vap_f2 apsrc ap12 pulse(0 {-dvdd} {clk_start+(f2_start+1)*tclk+ap_delay} 0.1n 0.1n {4*tclk+ap_skew} {12*tclk} 5)
Vap_f1 ap12 0 pulse({dvdd} 0 {clk_start+(f1_start+2)*tclk+ap_delay} 0.1n 0.1n {8*tclk+ap_skew} {24*tclk} 1)
Van_f2 ansrc an12 pulse(0 {-dvdd} {clk_start+(f2_start+7)*tclk+an_delay} 0.1n 0.1n {4*tclk+an_skew} {12*tclk} 5)
Van_f1 an12 0 pulse({dvdd} 0 {clk_start+(f1_start+14)*tclk+an_delay} 0.1n 0.1n {8*tclk+an_skew} {24*tclk} 1)
Vbp_f2 bpsrc bp12 pulse(0 {-dvdd} {clk_start+(f2_start+1)*tclk+bp_delay} 0.1n 0.1n {4*tclk+bp_skew} {12*tclk} 5)
Vbp_f1 bp12 0 pulse({dvdd} 0 {clk_start+(f1_start+26)*tclk+bp_delay} 0.1n 0.1n {8*tclk+bp_skew} {24*tclk} 1)
Vbn_f2 bnsrc bn12 pulse(0 {-dvdd} {clk_start+(f2_start+7)*tclk+bn_delay} 0.1n 0.1n {4*tclk+bn_skew} {12*tclk} 5)
Vbn_f1 bn12 0 pulse({dvdd} 0 {clk_start+(f1_start+38)*tclk+bn_delay} 0.1n 0.1n {8*tclk+bn_skew} {24*tclk} 1)
XLACTN active activesrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLACTP active activesrc dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XLAPN a_pos apsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLAPP a_pos apsrc dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XLANN a_neg ansrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLANP a_neg ansrc dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XLBPN b_pos bpsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLBPP b_pos bpsrc dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XLBNN b_neg bnsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLBNP b_neg bnsrc dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* LEVEL SHIFTERS
XUPCLK vdd 0 dvdd 0 clk clkh sylvect_shift_up
XUPACT vdd 0 dvdd 0 active activeh sylvect_shift_up
XUPAP vdd 0 dvdd 0 a_pos apos sylvect_shift_up
XUPAN vdd 0 dvdd 0 a_neg aneg sylvect_shift_up
XUPBP vdd 0 dvdd 0 b_pos bpos sylvect_shift_up
XUPBN vdd 0 dvdd 0 b_neg bneg sylvect_shift_up
* the down shifter, passing the shifted clock back to DVDD
XDOWN vdd 0 dvdd 0 clkh clk_back sylvect_shift_down

* ENABLE AND STIMULUS
XEN vdd 0 clkh en activeh on onb sylvect_loop_enable
XSTIM vdd 0 ag iin iref c3 c2 c1 c0 on clkh apos aneg bpos bneg sylvect_stimulus
Viin iin iinr 0
Rload iinr ag 3k

.control
* One supply level a run: the row sets DVDD to 1.08, 1.2 and 1.32 V. Both ends of the code range run in
* turn: the switches' charge weighs most against the sources at code 0, and IIN swings most at code 15.
set worst = 0
foreach code 0 15
  alterparam code = $code
  reset
  save iinr ag on
  let run_end = 10n + (96 + 49)/25.46e6
* A 1 ns step ceiling keeps the trapezoidal error of the correlation near 1e-5 at f2.
  tran 1n $&run_end 0 1n

* WINDOWS
  let tclk = 1/25.46e6
  let clk_start = 10n
  let f2_start = 36
  let f1_start = 96
  let f2_hz = 1/(12*tclk)
  let f1_hz = 1/(24*tclk)
  let f2_from = clk_start + (f2_start + 12 + 0.5)*tclk
  let f2_to = f2_from + 48*tclk
  let f1_from = clk_start + (f1_start + 0.5)*tclk
  let f1_to = f1_from + 48*tclk

* FUNDAMENTALS
  let vr = v(iinr) - v(ag)
  let c2w = vr*cos(2*pi*f2_hz*time)
  let s2w = vr*sin(2*pi*f2_hz*time)
  let c1w = vr*cos(2*pi*f1_hz*time)
  let s1w = vr*sin(2*pi*f1_hz*time)
  let c2 = 1e30
  let s2 = 1e30
  let c1 = 1e30
  let s1 = 1e30
  meas tran c2 integ c2w from=$&f2_from to=$&f2_to
  meas tran s2 integ s2w from=$&f2_from to=$&f2_to
  meas tran c1 integ c1w from=$&f1_from to=$&f1_to
  meas tran s1 integ s1w from=$&f1_from to=$&f1_to
  let on_min = 0
  meas tran on_min min v(on) from=$&f2_from to=$&f1_to
  if c2 eq 1e30 or s2 eq 1e30 or c1 eq 1e30 or s1 eq 1e30 or on_min lt 3
    echo "Error: no fundamental, or ON not high through the windows, at code $code"
    quit 1
  end
  let ratio = sqrt(c2^2 + s2^2)/sqrt(c1^2 + s1^2)
  let f2_mv = sqrt(c2^2 + s2^2)*2/(f2_to - f2_from)*1e3
  let f1_mv = sqrt(c1^2 + s1^2)*2/(f1_to - f1_from)*1e3
  let ratio_error = abs(ratio/2 - 1)*100
  echo "ratio_code{$code} = $&ratio"
  echo "f2_code{$code}_mv = $&f2_mv"
  echo "f1_code{$code}_mv = $&f1_mv"
  echo "ratio_error_code{$code}_pct = $&ratio_error"
  if ratio_error gt $worst
    set worst = $&ratio_error
  end
end
echo "ratio_error_pct = $worst"
.endc
.end
