.include fll_logic.spice
.include level_shift.spice
.include clock_gate.spice
.include retime.spice
.include stimulus.spice
.include loop_enable.spice
.include detector.spice
.include integrator.spice
.include comparator.spice
.include ready.spice
.include code_select.spice

* FREQUENCY-LOCKED LOOP
* It reaches the filter only through the macro's pins: IIN for the stimulus, Z and AG for the detector,
* IREF for its bias (gates only), and C3 to C0 for the code.
.subckt sylvect_loop VDD VSS AG IREF IIN Z D3 D2 D1 D0 C3 C2 C1 C0 DVDD DVSS CLK RSTN CAL EN DONE

* LOGIC, 1.2 V
Xlogic DVDD DVSS CLK RSTN CAL READYL DECISIONL APOSL ANEGL BPOSL BNEGL CHOPINL CHOPOUTL INTEGRATEL RESETL
+ STROBEL ACTIVEL DONE CODE3L CODE2L CODE1L CODE0L sylvect_fll_logic

* The 3.3 V side sees the clock only while a calibration is asked for, so that an idle loop draws no
* switching current from VDD.
Xgate DVDD DVSS CLK ACTIVEL CLKGL sylvect_clock_gate

* UP TO 3.3 V
Xupclk VDD VSS DVDD DVSS CLKGL CLKH sylvect_shift_up
Xupapos VDD VSS DVDD DVSS APOSL APOSH sylvect_shift_up
Xupaneg VDD VSS DVDD DVSS ANEGL ANEGH sylvect_shift_up
Xupbpos VDD VSS DVDD DVSS BPOSL BPOSH sylvect_shift_up
Xupbneg VDD VSS DVDD DVSS BNEGL BNEGH sylvect_shift_up
Xupchopin VDD VSS DVDD DVSS CHOPINL CHOPINH sylvect_shift_up
Xupchopout VDD VSS DVDD DVSS CHOPOUTL CHOPOUTH sylvect_shift_up
Xupintegrate VDD VSS DVDD DVSS INTEGRATEL INTEGRATEH sylvect_shift_up
Xupreset VDD VSS DVDD DVSS RESETL RESETH sylvect_shift_up
Xupstrobe VDD VSS DVDD DVSS STROBEL STROBEH sylvect_shift_up
Xupactive VDD VSS DVDD DVSS ACTIVEL ACTIVEH sylvect_shift_up
Xupcode3 VDD VSS DVDD DVSS CODE3L L3 sylvect_shift_up
Xupcode2 VDD VSS DVDD DVSS CODE2L L2 sylvect_shift_up
Xupcode1 VDD VSS DVDD DVSS CODE1L L1 sylvect_shift_up
Xupcode0 VDD VSS DVDD DVSS CODE0L L0 sylvect_shift_up

* DOWN TO 1.2 V
Xdownready VDD VSS DVDD DVSS READY READYL sylvect_shift_down
Xdowndecision VDD VSS DVDD DVSS DECISION DECISIONL sylvect_shift_down

* READY, ENABLE AND CODE SELECT, 3.3 V
Xready VDD VSS IREF ACTIVEH READY sylvect_ready
Xenable VDD VSS CLKH EN ACTIVEH ON ONB sylvect_loop_enable
Xselect VDD VSS EN ON L3 L2 L1 L0 D3 D2 D1 D0 C3 C2 C1 C0 sylvect_code_select

* STIMULUS INTO IIN
Xstimulus VDD VSS AG IIN IREF C3 C2 C1 C0 ON CLKH APOSH ANEGH BPOSH BNEGH sylvect_stimulus

* POWER DETECTOR ON Z
Xdetector VDD VSS AG Z IREF ON RESETH DP DN sylvect_detector
Xintegrator VDD VSS IREF ON CHOPINH CHOPOUTH INTEGRATEH RESETH DP DN VOP VON sylvect_integrator
Xcomparator VDD VSS ON STROBEH VOP VON DECISION sylvect_comparator
.ends

* FILTER WITH ITS LOOP
.subckt sylvect_tuned VDD VSS AG IREF D3 D2 D1 D0 VIN IIN Z DVDD DVSS CLK RSTN CAL EN DONE
Xfilter VDD VSS AG IREF C3 C2 C1 C0 VIN IIN Z sylvect
Xloop VDD VSS AG IREF IIN Z D3 D2 D1 D0 C3 C2 C1 C0 DVDD DVSS CLK RSTN CAL EN DONE sylvect_loop
.ends
