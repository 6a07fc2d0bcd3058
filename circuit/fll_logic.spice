* The loop's logic runs as RTL in Icarus through d_cosim, with one input and one output vector. The deck
* gives the model sylvect_fll_rtl, which names the compiled image (product or bench windows). The bridges
* stand for the logic's own input and output stages, and 1.2 V CMOS buffers on DVDD drive every output,
* so the outputs fall with DVDD.
.subckt sylvect_fll_logic DVDD DVSS CLK RSTN CAL READY DECISION APOS ANEG BPOS BNEG CHOPIN CHOPOUT
+ INTEGRATE RESET STROBE ACTIVE DONE CODE3 CODE2 CODE1 CODE0

* INPUT STAGES
Ain [CLK RSTN CAL READY DECISION] [dclk drstn dcal dready ddecision] sylvect_fll_in
.model sylvect_fll_in adc_bridge in_low=0.55 in_high=0.55

* RTL
Artl [dclk drstn dcal dready ddecision]
+ [dapos daneg dbpos dbneg dchopin dchopout dintegrate dreset dstrobe dactive ddone dcode3 dcode2 dcode1 dcode0]
+ sylvect_fll_rtl

* OUTPUT STAGES
Aout [dapos daneg dbpos dbneg dchopin dchopout dintegrate dreset dstrobe dactive ddone dcode3 dcode2 dcode1 dcode0]
+ [xapos xaneg xbpos xbneg xchopin xchopout xintegrate xreset xstrobe xactive xdone xcode3 xcode2 xcode1 xcode0]
+ sylvect_fll_out
.model sylvect_fll_out dac_bridge out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n
Xbapos DVDD DVSS xapos APOS sylvect_logic_buffer
Xbaneg DVDD DVSS xaneg ANEG sylvect_logic_buffer
Xbbpos DVDD DVSS xbpos BPOS sylvect_logic_buffer
Xbbneg DVDD DVSS xbneg BNEG sylvect_logic_buffer
Xbchopin DVDD DVSS xchopin CHOPIN sylvect_logic_buffer
Xbchopout DVDD DVSS xchopout CHOPOUT sylvect_logic_buffer
Xbintegrate DVDD DVSS xintegrate INTEGRATE sylvect_logic_buffer
Xbreset DVDD DVSS xreset RESET sylvect_logic_buffer
Xbstrobe DVDD DVSS xstrobe STROBE sylvect_logic_buffer
Xbactive DVDD DVSS xactive ACTIVE sylvect_logic_buffer
Xbdone DVDD DVSS xdone DONE sylvect_logic_buffer
Xbcode3 DVDD DVSS xcode3 CODE3 sylvect_logic_buffer
Xbcode2 DVDD DVSS xcode2 CODE2 sylvect_logic_buffer
Xbcode1 DVDD DVSS xcode1 CODE1 sylvect_logic_buffer
Xbcode0 DVDD DVSS xcode0 CODE0 sylvect_logic_buffer
.ends

* OUTPUT BUFFER, A STANDARD CELL'S TWO STAGES
.subckt sylvect_logic_buffer DVDD DVSS IN OUT
XN1 MID IN DVSS DVSS sg13_lv_nmos w=0.5u l=0.13u
XP1 MID IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u
XN2 OUT MID DVSS DVSS sg13_lv_nmos w=1u l=0.13u
XP2 OUT MID DVDD DVDD sg13_lv_pmos w=2u l=0.13u
CW1 MID DVSS 1f
CW2 OUT DVSS 5f
.ends
